comparator offset before and after calibration

.param tstep=12.5n
* EN rises 3 ns after rising edge 1. The logic holds code 32 with CAL low through its
* 24 waiting clocks, and the offset before calibration is taken in them, from edges 1
* to 21. CAL rises at falling edge 24, the search takes falling edges 35 to 40, and
* READY rises at falling edge 41. The offset after calibration is taken from rising
* edge 44 on.
.param ten={2n+tstep+3n}
* before: 1.65 mV a cycle, -16.5 mV at rising edge 1 to +16.5 mV at edge 21
.param slope_before={1.65m/tstep}
.param start_before={-16.5m-slope_before*(2n+tstep)}
* after: 0.5 mV a cycle, -4 mV at rising edge 44 to +4 mV at edge 60
.param slope_after={0.5m/tstep}
.param start_after={-4m-slope_after*(2n+44*tstep)}
.csparam tstep_value={tstep}
.csparam slope_before_value={slope_before}
.csparam start_before_value={start_before}
.csparam slope_after_value={slope_after}
.csparam start_after_value={start_after}

* supply: the comparator and the logic run from the real control supply, fed
* from VIN through the plan's 0.5 ohm and 1 nH, with its bias. The supply blocks
* are enabled from time zero (the operating point finds them running); the
* logic's EN is driven apart from theirs, so that the logic holds code 32 while
* the offset before calibration is read
VVIN vins 0 {vdd}
RVIN vins vinl 0.5
LVIN vinl vin 1n
VENS enss 0 {vclk}
RENS enss ensup 50
XBIAS vin ensup 0 ib bias
XVCTL vin ensup ib vref vctl 0 pg vctl
* the limiter's two IB mirror loads
XMLOAD1 0 ib vin vin sg13_hv_pmos w=2u l=1u
XMLOAD2 0 ib vin vin sg13_hv_pmos w=2u l=1u
* clock, enable and mode
VCK clks 0 PULSE(0 {vclk} 2n 100p 100p 6.15n {tstep})
RCK clks clk 50
VEN ens 0 PWL(0 0 {ten} 0 {ten+100p} {vclk})
REN ens en 50
VMODE modes 0 0
RMODE modes mode13 50

* inputs through the reference and divider impedances
* INP ramps slowly against INN. Between the ramps the gates sit on VREF and INP is free.
VP inps 0 PWL(0 {0.6+start_before}
+ {2n+21*tstep+1n} {0.6+start_before+slope_before*(2n+21*tstep+1n)}
+ {2n+43*tstep} {0.6+start_after+slope_after*(2n+43*tstep)}
+ {2n+60*tstep+7n} {0.6+start_after+slope_after*(2n+60*tstep+7n)})
RP inps inp 1k
CP inp 0 1p
VN inns 0 0.6
RN inns inn 100k
CN inn 0 0.5p
VR vrefs 0 0.6
RR vrefs vref 1k
CR vref 0 1p

XCOMP inp inn vref cal clk vctl 0 t0 t1 t2 t3 t4 t5 dec comparator
* the control logic: its gate netlist (build/ctrl_gates.v, the cells that the converter
* benches run as transistors) in Icarus through d_cosim, built by make as
* build/logic/ctrl_cosim.vvp. As transistors it took 80 % of this bench's time (tt
* sample 1 alone: 534 s, and 107 s with the logic's outputs held by sources), and no row
* of this bench judges its devices. signoff links the file into each run folder. Without
* it the search never runs and the bench prints no offset after calibration, which fails
* the row. Inputs switch at half of VCTL.
ALOGIN [clk en pg dec mode13] [clk_d en_d pg_d dec_d mode13_d] logic_in
.model logic_in adc_bridge in_low=0.47 in_high=0.47
ALOGIC [clk_d en_d pg_d dec_d mode13_d] [cal_d t0_d t1_d t2_d t3_d t4_d t5_d ready_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ctrl_cosim.vvp"]
ALOGOUT [cal_d t0_d t1_d t2_d t3_d t4_d t5_d ready_d]
+ [cal_u t0_u t1_u t2_u t3_u t4_u t5_u ready_u] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
* outputs swing to VCTL through about a minimum cell's output resistance
BCAL cal_s 0 V=v(vctl)*v(cal_u)
RCAL cal_s cal 3k
BT0 t0_s 0 V=v(vctl)*v(t0_u)
RT0 t0_s t0 3k
BT1 t1_s 0 V=v(vctl)*v(t1_u)
RT1 t1_s t1 3k
BT2 t2_s 0 V=v(vctl)*v(t2_u)
RT2 t2_s t2 3k
BT3 t3_s 0 V=v(vctl)*v(t3_u)
RT3 t3_s t3 3k
BT4 t4_s 0 V=v(vctl)*v(t4_u)
RT4 t4_s t4 3k
BT5 t5_s 0 V=v(vctl)*v(t5_u)
RT5 t5_s t5 3k
BREADY ready_s 0 V=v(vctl)*v(ready_u)
RREADY ready_s ready 3k
* the logic's draw from VCTL: a charge at each clock edge, 170 fC on the rising edge and
* 195 fC on the falling edge, and 27 % of it once READY has stopped the sequence clock,
* as the transistor logic drew in its run of tt sample 1 at commit 58fc5af (30.9 uA
* while the sequence runs, 8.2 uA after READY, in pulses of up to 430 uA within 1.5 ns
* of each edge). The clock's slope through 1 pF and 500 ohm times each pulse and holds
* its charge exactly; a ddt() of the clock in place of the capacitor gave spikes that
* pulled VCTL to 0.44 V at one edge of tt sample 2. Against the transistor logic, VCTL
* averaged within 2 mV in every window from 2 to 759 ns in tt sample 2, and 9 mV high
* over 2 to 289 ns in tt sample 1 (note ci-over-time).
ECLK clkc 0 clk 0 1
CSENSE clkc sense 1p
RSENSE sense sense0 500
VSENSE sense0 0 0
BLOGIC vctl 0 I=(170f*max(i(vsense),0)+195f*max(-i(vsense),0))/(1p*{vclk})*(1-0.73*v(ready_u))
* the logic's input gates and wiring
CLCLK clk 0 3f
CLEN en 0 2f
CLPG pg 0 2f
CLMODE mode13 0 2f

* estimated wire load and the logic's input gates on DEC
CDEC dec 0 15f

* reltol=1e-4 for the 2 mV row: at the default, the search ended one code away at fast
* in one of two samples, and the offset after calibration moved by 1.5 mV
* (doc/notes/comp-bench-step-cap.md)
.option reltol=1e-4

.control
set num_threads=1
save v(vctl) v(pg) v(dec) v(cal) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* step capped at 0.2 ns: on fast samples 1 and 6, tt sample 3 and slow sample 5 it gave
* the same codes and offsets as a 0.1 ns cap, and on fast samples 1 and 6 the same as
* reltol=1e-5 with a 0.05 ns cap, in 22 % fewer time points (note ci-solver-and-step)
tran 0.1n 759n 0 0.2n
echo comp_cal: transient done
meas tran vctl_level avg v(vctl) from=2n to=289n
echo comp_cal: control supply $&vctl_level V
let half = vctl_level / 2
let before_ok = 1
let after_ok = 1

* read the code at an edge as a number
let t_hold = 2e-9 + 12 * tstep_value
let t_release = 2e-9 + 44 * tstep_value
let code_hold = 0
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level find v($bit) at=$&t_hold
  if level gt half
    let code_hold = code_hold + weight
  end
  meas tran level find v($bit) at=$&t_release
  if level gt half
    let code = code + weight
  end
  let weight = 2 * weight
end
echo comp_cal: code $&code_hold before the search, $&code after

* check the sequence
let t_enable = 2e-9 + tstep_value + 3e-9
let t_before_end = 2e-9 + 21 * tstep_value + 6.2e-9
meas tran cal_hold max v(cal) from=2e-9 to=$&t_before_end
meas tran ready_hold find v(ready) at=$&t_hold
meas tran cal_sar max v(cal) from=$&t_enable to=$&t_release
meas tran cal_end find v(cal) at=$&t_release
meas tran ready_end find v(ready) at=$&t_release
if code_hold ne 32
  echo comp_cal: code was not 32 before the search
  let before_ok = 0
end
if cal_hold gt half
  echo comp_cal: CAL high before the search (code 32 expected)
  let before_ok = 0
end
if ready_hold gt half
  echo comp_cal: READY high before the search
  let before_ok = 0
  let after_ok = 0
end
if cal_sar lt half
  echo comp_cal: CAL never rose after EN
  let after_ok = 0
end
if cal_end gt half
  echo comp_cal: CAL still high after the search
  let after_ok = 0
end
if ready_end lt half
  echo comp_cal: READY not set
  let after_ok = 0
end

* before: first of rising edges 1 to 21 whose DEC reads 1
let found_before = 0
let tsample = 2e-9 + tstep_value + 6.2e-9
meas tran sample find v(dec) at=$&tsample
if sample gt half
  echo comp_cal: DEC already 1 at -16.5 mV, offset before out of range
  let before_ok = 0
end
let k = 2
while k le 21
  let tsample = 2e-9 + k * tstep_value + 6.2e-9
  meas tran sample find v(dec) at=$&tsample
  if found_before eq 0
    if sample gt half
      let found_before = k
    end
  end
  let k = k + 1
end
if found_before eq 0
  echo comp_cal: DEC still 0 at +16.5 mV, offset before out of range
  let before_ok = 0
end

* after: first of rising edges 44 to 60 whose DEC reads 1
let found_after = 0
let tsample = t_release + 6.2e-9
meas tran sample find v(dec) at=$&tsample
if sample gt half
  echo comp_cal: DEC already 1 at -4 mV, offset after out of range
  let after_ok = 0
end
let k = 45
while k le 60
  let tsample = 2e-9 + k * tstep_value + 6.2e-9
  meas tran sample find v(dec) at=$&tsample
  if found_after eq 0
    if sample gt half
      let found_after = k
    end
  end
  let k = k + 1
end
if found_after eq 0
  echo comp_cal: DEC still 0 at +4 mV, offset after out of range
  let after_ok = 0
end

* The threshold lies between the last edge read 0 and the first read 1. INP lags its
* source by the 1 ns input time constant.
if before_ok eq 1
  let t_before = 2e-9 + (found_before - 0.5) * tstep_value
  let offset_before_mv = 1e3 * (start_before_value + slope_before_value * (t_before - 1e-9))
  let offset_before_abs_mv = abs(offset_before_mv)
  echo offset_before_mv = $&offset_before_mv
  echo offset_before_abs_mv = $&offset_before_abs_mv
else
  echo comp_cal: no offset before calibration
end
if after_ok eq 1
  let t_after = 2e-9 + (found_after - 0.5) * tstep_value
  let offset_after_mv = 1e3 * (start_after_value + slope_after_value * (t_after - 1e-9))
  let offset_after_abs_mv = abs(offset_after_mv)
  echo offset_after_mv = $&offset_after_mv
  echo offset_after_abs_mv = $&offset_after_abs_mv
  echo trim_code = $&code
else
  echo comp_cal: no offset after calibration
end
.endc

.end
