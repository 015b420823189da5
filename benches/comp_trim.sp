comparator trim range, step and decision time

* VCTL at the ends of its window, 0.92 V at slow and 0.975 V at fast
.param vctl={0.92+(vdd-2.1)*0.275}
.param lo=-48m hi=48m
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param tstep=12.5n alt=0
.csparam vctl_level={vctl}
.csparam vclk_level={vclk}

* supply and clock
VCTL vctl 0 {vctl}
VCK clks 0 PULSE(0 {vclk} 2n 100p 100p 6.15n {tstep})
RCK clks clk 50

* inputs through the reference and divider impedances
* INP steps 1 ns after each rising edge from the second on, so cycles 0 and 1 both see lo.
VP inps 0 PWL(0 {0.6+lo}
+ {3n+1*tstep} {0.6+lo+0*(hi-lo)/8} {3.1n+1*tstep} {0.6+lo+1*(hi-lo)/8}
+ {3n+2*tstep} {0.6+lo+1*(hi-lo)/8} {3.1n+2*tstep} {0.6+lo+2*(hi-lo)/8}
+ {3n+3*tstep} {0.6+lo+2*(hi-lo)/8} {3.1n+3*tstep} {0.6+lo+3*(hi-lo)/8}
+ {3n+4*tstep} {0.6+lo+3*(hi-lo)/8} {3.1n+4*tstep} {0.6+lo+4*(hi-lo)/8}
+ {3n+5*tstep} {0.6+lo+4*(hi-lo)/8} {3.1n+5*tstep} {0.6+lo+5*(hi-lo)/8}
+ {3n+6*tstep} {0.6+lo+5*(hi-lo)/8} {3.1n+6*tstep} {0.6+lo+6*(hi-lo)/8}
+ {3n+7*tstep} {0.6+lo+6*(hi-lo)/8} {3.1n+7*tstep} {0.6+lo+7*(hi-lo)/8}
+ {3n+8*tstep} {0.6+lo+7*(hi-lo)/8} {3.1n+8*tstep} {0.6+lo+8*(hi-lo)/8})
* alternating overdrive for the decision time run
VPA inpa inps PULSE({-alt} {alt} {1n+2n} 100p 100p {tstep-0.1n} {2*tstep})
RP inpa inp 1k
CP inp 0 1p
VN inns 0 0.6
RN inns inn 100k
CN inn 0 0.5p
VR vrefs 0 0.6
RR vrefs vref 1k
CR vref 0 1p
VCAL cal 0 0

* trim code
VT0 t0 0 {b0*vctl}
VT1 t1 0 {b1*vctl}
VT2 t2 0 {b2*vctl}
VT3 t3 0 {b3*vctl}
VT4 t4 0 {b4*vctl}
VT5 t5 0 {b5*vctl}

XDUT inp inn vref cal clk vctl 0 t0 t1 t2 t3 t4 t5 dec comparator

* decision load: wire and one inverter input, supplied apart so ictl is the comparator's
CL dec 0 10f
VLOAD vload 0 {vctl}
XLN decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP decb dec vload vload sg13_lv_pmos w=1.12u l=0.13u

.control
set num_threads=1
save v(dec) v(clk) i(VCTL)
let dec_half = vctl_level / 2
let clk_half = vclk_level / 2

* search plan: mid code, its neighbours, then each end and its neighbour
let codes = vector(7)
let npass = vector(7)
let window = vector(7)
let thresholds = vector(7)
compose codes values 32 31 33 0 1 63 62
compose npass values 3 2 2 3 2 3 2
compose window values 96e-3 6e-3 6e-3 96e-3 6e-3 96e-3 6e-3
let decisions = vector(10)
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let i = 0
let code = 0
let width = 0
let centre = 0
let lo_v = 0
let hi_v = 0
let pass = 0
let slides = 0
let step = 0
let first = 0
let c = 0
let tsample = 0
let bracketed = 1

* Each pass compares INP - INN = lo + (c-1)(hi-lo)/8 in cycles c = 1 to 9, reads DEC
* just before each falling edge and keeps the eighth of the window where DEC first
* reads 1. Only a code's first window may slide. A later pass that finds no change of
* DEC puts the threshold on the window edge, because the disagreement with the pass
* before is below that pass's resolution (the divider node still settles from the
* operating point by a few tens of microvolts).
while i lt 7
  let code = codes[i]
  let width = window[i]
  let centre = 0
  if i eq 1
    let centre = thresholds[0] + 0.4 * width
  end
  if i eq 2
    let centre = thresholds[0] - 0.4 * width
  end
  if i eq 3
    let centre = thresholds[0] + 0.5 * width
  end
  if i eq 4
    let centre = thresholds[3] - 0.4 * width
  end
  if i eq 5
    let centre = thresholds[0] - 0.5 * width
  end
  if i eq 6
    let centre = thresholds[5] + 0.4 * width
  end
  let lo_v = centre - width / 2
  let hi_v = centre + width / 2
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  let pass = 0
  let slides = 0
  while pass lt npass[i]
    alterparam lo = $&lo_v
    alterparam hi = $&hi_v
    reset
    tran 20p 121n 0 50p
    let c = 1
    while c le 9
      let tsample = 2e-9 + c * 12.5e-9 + 6.2e-9
      meas tran dsample find v(dec) at=$&tsample
      let decisions[c] = dsample gt dec_half
      let c = c + 1
    end
    destroy $curplot
    let step = (hi_v - lo_v) / 8
    if decisions[1] eq 1
      if pass eq 0
        let lo_v = lo_v - 7 * step
        let hi_v = hi_v - 7 * step
        let slides = slides + 1
      else
        let hi_v = lo_v
        let pass = npass[i]
      end
    else
      if decisions[9] eq 0
        if pass eq 0
          let lo_v = lo_v + 7 * step
          let hi_v = hi_v + 7 * step
          let slides = slides + 1
        else
          let lo_v = hi_v
          let pass = npass[i]
        end
      else
        let first = 9
        let c = 9
        while c ge 2
          if decisions[c] eq 1
            let first = c
          end
          let c = c - 1
        end
        let lo_v = lo_v + (first - 2) * step
        let hi_v = lo_v + step
        let pass = pass + 1
      end
    end
    if slides gt 3
      echo comp_trim: code $&code not bracketed after three slides
      let bracketed = 0
      let pass = npass[i]
    end
  end
  let centre = (lo_v + hi_v) / 2
  let thresholds[i] = centre
  echo comp_trim: code $&code threshold $&centre V
  let i = i + 1
end

* decision time at 1 mV overdrive, INP alternating about the code 32 threshold
echo comp_trim: decision time run
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 1
let centre = thresholds[0]
alterparam lo = $&centre
alterparam hi = $&centre
alterparam alt = 1m
reset
tran 20p 84n 0 50p
let td_max = 0
let c = 1
while c le 6
  let tsample = 2e-9 + c * 12.5e-9 - 0.5e-9
  meas tran tdc trig v(clk) val=$&clk_half td=$&tsample rise=1 targ v(dec) val=$&dec_half td=$&tsample cross=1
  if tdc gt td_max
    let td_max = tdc
  end
  let c = c + 1
end
* supply current over four cycles in which DEC toggles every time
meas tran ictl avg i(VCTL) from=14.5n to=64.5n

* report
if bracketed eq 0
  echo comp_trim: a threshold was not found, no trim figures
else
  let offset_mid_mv = 1e3 * thresholds[0]
  let trim_range_neg_mv = 1e3 * (thresholds[3] - thresholds[0])
  let trim_range_pos_mv = 1e3 * (thresholds[5] - thresholds[0])
  * one code up must lower the threshold, so a negative step means a non-monotonic trim
  let steps = vector(4)
  let steps[0] = thresholds[1] - thresholds[0]
  let steps[1] = thresholds[0] - thresholds[2]
  let steps[2] = thresholds[3] - thresholds[4]
  let steps[3] = thresholds[6] - thresholds[5]
  let trim_step_max_mv = 1e3 * vecmax(steps)
  let trim_step_min_mv = 1e3 * vecmin(steps)
  echo offset_mid_mv = $&offset_mid_mv
  echo trim_range_neg_mv = $&trim_range_neg_mv
  echo trim_range_pos_mv = $&trim_range_pos_mv
  echo trim_step_max_mv = $&trim_step_max_mv
  echo trim_step_min_mv = $&trim_step_min_mv
end
let t_decision_ns = 1e9 * td_max
let ictl_ua = -1e6 * ictl
echo t_decision_ns = $&t_decision_ns
echo ictl_ua = $&ictl_ua
.endc

.end
