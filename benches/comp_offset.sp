comparator offset before and after a trim search, comparator alone

* VCTL at the ends of its window, 0.92 V at slow and 0.975 V at fast
.param vctl={0.92+(vdd-2.1)*0.275}
.param lo=-24m hi=24m
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 calon=0
.param tstep=12.5n nwarm=10
.csparam vctl_level={vctl}
.csparam warm_time={nwarm*tstep}

* supply and clock
VCTL vctl 0 {vctl}
VCK clks 0 PULSE(0 {vclk} 2n 100p 100p 6.15n {tstep})
RCK clks clk 50

* inputs through the reference and divider impedances
* The staircase waits nwarm cycles, so the 100 kohm divider tap has settled to the
* comparator's kickback before the first compared edge. INP then steps 1 ns after each
* rising edge from the second on, so cycles 0 and 1 both see lo.
VP inps 0 PWL(0 {0.6+lo}
+ {3n+(nwarm+1)*tstep} {0.6+lo+0*(hi-lo)/8} {3.1n+(nwarm+1)*tstep} {0.6+lo+1*(hi-lo)/8}
+ {3n+(nwarm+2)*tstep} {0.6+lo+1*(hi-lo)/8} {3.1n+(nwarm+2)*tstep} {0.6+lo+2*(hi-lo)/8}
+ {3n+(nwarm+3)*tstep} {0.6+lo+2*(hi-lo)/8} {3.1n+(nwarm+3)*tstep} {0.6+lo+3*(hi-lo)/8}
+ {3n+(nwarm+4)*tstep} {0.6+lo+3*(hi-lo)/8} {3.1n+(nwarm+4)*tstep} {0.6+lo+4*(hi-lo)/8}
+ {3n+(nwarm+5)*tstep} {0.6+lo+4*(hi-lo)/8} {3.1n+(nwarm+5)*tstep} {0.6+lo+5*(hi-lo)/8}
+ {3n+(nwarm+6)*tstep} {0.6+lo+5*(hi-lo)/8} {3.1n+(nwarm+6)*tstep} {0.6+lo+6*(hi-lo)/8}
+ {3n+(nwarm+7)*tstep} {0.6+lo+6*(hi-lo)/8} {3.1n+(nwarm+7)*tstep} {0.6+lo+7*(hi-lo)/8}
+ {3n+(nwarm+8)*tstep} {0.6+lo+7*(hi-lo)/8} {3.1n+(nwarm+8)*tstep} {0.6+lo+8*(hi-lo)/8})
RP inps inp 1k
CP inp 0 1p
VN inns 0 0.6
RN inns inn 100k
CN inn 0 0.5p
VR vrefs 0 0.6
RR vrefs vref 1k
CR vref 0 1p

* trim code and CAL as the logic's outputs would drive them
VCAL cals 0 {calon*vctl}
RCAL cals cal 2k
CCAL cal 0 5f
VT0 t0s 0 {b0*vctl}
VT1 t1s 0 {b1*vctl}
VT2 t2s 0 {b2*vctl}
VT3 t3s 0 {b3*vctl}
VT4 t4s 0 {b4*vctl}
VT5 t5s 0 {b5*vctl}
RT0 t0s t0 2k
RT1 t1s t1 2k
RT2 t2s t2 2k
RT3 t3s t3 2k
RT4 t4s t4 2k
RT5 t5s t5 2k

XDUT inp inn vref cal clk vctl 0 t0 t1 t2 t3 t4 t5 dec comparator

* decision load: wire and one inverter input
CL dec 0 10f
XLN decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP decb dec vctl vctl sg13_lv_pmos w=1.12u l=0.13u

.control
set num_threads=1
save v(dec)
let half = vctl_level / 2
let decisions = vector(10)
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let code = 32
let trial = 0
let weight = 32
let phase = 0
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
let cal_dec = 0
let found = 1
let passes = 3
let offset_before = 0
let offset_after = 0

* phase 0 reads the threshold at code 32, phase 1 after the search
while phase lt 2
  if phase eq 1
    * trim search with CAL high: keep each bit whose trial leaves the threshold above zero
    echo comp_offset: trim search
    alterparam calon = 1
    let code = 0
    let weight = 32
    while weight ge 1
      let trial = code + weight
      let bit0 = trial - 2 * floor(trial / 2)
      let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
      let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
      let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
      let bit4 = floor(trial / 16) - 2 * floor(trial / 32)
      let bit5 = floor(trial / 32)
      alterparam b0 = $&bit0
      alterparam b1 = $&bit1
      alterparam b2 = $&bit2
      alterparam b3 = $&bit3
      alterparam b4 = $&bit4
      alterparam b5 = $&bit5
      reset
      tran 20p 46n 0 50p
      let tsample = 2e-9 + 3 * 12.5e-9 + 6.2e-9
      meas tran dsample find v(dec) at=$&tsample
      let cal_dec = dsample gt half
      destroy $curplot
      if cal_dec eq 0
        let code = trial
      end
      let weight = weight / 2
    end
    echo comp_offset: trim code $&code
    alterparam calon = 0
  end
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

  * Each pass compares INP - INN = lo + (c-1)(hi-lo)/8 in cycles c = 1 to 9 after the
  * warm-up and keeps the eighth of the window where DEC first reads 1. Only the first
  * pass may slide. Three passes of the 48 mV window and two of the 6 mV one both end
  * at about 0.1 mV.
  let width = 48e-3
  let passes = 3
  if phase eq 1
    let width = 6e-3
    let passes = 2
  end
  let lo_v = -width / 2
  let hi_v = width / 2
  let pass = 0
  let slides = 0
  while pass lt passes
    alterparam lo = $&lo_v
    alterparam hi = $&hi_v
    reset
    tran 20p 246n 0 50p
    let c = 1
    while c le 9
      let tsample = warm_time + 2e-9 + c * 12.5e-9 + 6.2e-9
      meas tran dsample find v(dec) at=$&tsample
      let decisions[c] = dsample gt half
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
        let pass = passes
      end
    else
      if decisions[9] eq 0
        if pass eq 0
          let lo_v = lo_v + 7 * step
          let hi_v = hi_v + 7 * step
          let slides = slides + 1
        else
          let lo_v = hi_v
          let pass = passes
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
      echo comp_offset: threshold not bracketed after three slides
      let found = 0
      let pass = passes
    end
  end
  let centre = 1e3 * (lo_v + hi_v) / 2
  if phase eq 0
    let offset_before = centre
  else
    let offset_after = centre
  end
  let phase = phase + 1
end

* report
if found eq 1
  let offset_before_mv = offset_before
  let offset_before_abs_mv = abs(offset_before)
  let offset_after_mv = offset_after
  let offset_after_abs_mv = abs(offset_after)
  echo offset_before_mv = $&offset_before_mv
  echo offset_before_abs_mv = $&offset_before_abs_mv
  echo offset_after_mv = $&offset_after_mv
  echo offset_after_abs_mv = $&offset_after_abs_mv
  echo trim_code = $&code
else
  echo comp_offset: no offset figures
end
.endc

.end
