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
XCTRL clk en pg dec mode13 cal t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 pre ready vctl 0 ctrl

* estimated wire loads and next stages
CDEC dec 0 10f
CS0 s0 0 5f
CS1 s1 0 5f
CS2 s2 0 5f
CS3 s3 0 5f
CPRE pre 0 5f
CREADY ready 0 5f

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
