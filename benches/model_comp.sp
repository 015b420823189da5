* model: comparator noise, integration time and calibrated threshold

* VCTL as the model bench finds it in the model_supply run, or this default by hand
.param vcontrol={vdd-1.05}
.param rload=6.8k vsource=0.45
.csparam vcontrol_level={vcontrol}
.csparam vclk_level={vclk}

* supplies through a low source impedance, the comparator's apart so its current reads alone
Vctl vctl_src 0 {vcontrol}
Rctl vctl_src vctl 0.5
Vrig rig_src 0 {vcontrol}
Rrig rig_src rig 0.5

* ngspice has no .noise with KLU, which the sign-off options ask for, so this deck takes
* the Sparse 1.3 solver back
.option sparse

* preamplifier for .noise, the comparator's input pair and tail at their own sizes
* Noiseless loads hold the drains about 0.2 V down, midway through the integration,
* and the tail gate sits at VCTL as while CLK is high.
XPA1 pa ga tail 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPA2 qa gb tail 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPAT tail rig 0 0 sg13_lv_nmos w=4u l=0.6u
RPA rig pa {rload} noisy=0
RQA rig qa {rload} noisy=0
Vnoise ga gcm dc 0 ac 1
Vcm gcm 0 0.6
Vgb gb 0 0.6

* latch NMOS threshold at a source about one threshold below VCTL
XLV rig rig lsrc 0 sg13_lv_nmos w=2u l=0.18u
Vls lsrc 0 {vcontrol-vsource}

* comparator at 80 MHz with the reference and divider impedances
* INP (the reference node) climbs lo to hi in eight steps 1 ns after rising edges 1 to 8,
* so cycles 0 and 1 compare at lo and cycle 9 at hi. With lo = hi it holds still.
.param lo=1m hi=1m calon=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param tstep=12.5n
VCK clks 0 pulse(0 {vclk} 2n 100p 100p 6.15n {tstep})
RCK clks clk 50
VR vref_src 0 pwl(0 {0.6+lo}
+ {3n+1*tstep} {0.6+lo+0*(hi-lo)/8} {3.1n+1*tstep} {0.6+lo+1*(hi-lo)/8}
+ {3n+2*tstep} {0.6+lo+1*(hi-lo)/8} {3.1n+2*tstep} {0.6+lo+2*(hi-lo)/8}
+ {3n+3*tstep} {0.6+lo+2*(hi-lo)/8} {3.1n+3*tstep} {0.6+lo+3*(hi-lo)/8}
+ {3n+4*tstep} {0.6+lo+3*(hi-lo)/8} {3.1n+4*tstep} {0.6+lo+4*(hi-lo)/8}
+ {3n+5*tstep} {0.6+lo+4*(hi-lo)/8} {3.1n+5*tstep} {0.6+lo+5*(hi-lo)/8}
+ {3n+6*tstep} {0.6+lo+5*(hi-lo)/8} {3.1n+6*tstep} {0.6+lo+6*(hi-lo)/8}
+ {3n+7*tstep} {0.6+lo+6*(hi-lo)/8} {3.1n+7*tstep} {0.6+lo+7*(hi-lo)/8}
+ {3n+8*tstep} {0.6+lo+7*(hi-lo)/8} {3.1n+8*tstep} {0.6+lo+8*(hi-lo)/8})
RR vref_src vref 1k
CR vref 0 1p
VFB fb_src 0 0.6
RFB fb_src fb 100k
CFB fb 0 1.5p
VCAL cal 0 {calon*vcontrol}
VT0 t0 0 {b0*vcontrol}
VT1 t1 0 {b1*vcontrol}
VT2 t2 0 {b2*vcontrol}
VT3 t3 0 {b3*vcontrol}
VT4 t4 0 {b4*vcontrol}
VT5 t5 0 {b5*vcontrol}
XDUT vref fb vref cal clk vctl 0 t0 t1 t2 t3 t4 t5 dec comparator

* decision load, wire and one gate input
CL dec 0 10f
XLN decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP decb dec vctl vctl sg13_lv_pmos w=1.12u l=0.13u

.control
set num_threads=1
let half = vcontrol_level / 2

* loop variables live in the constant plot, so destroying a transient keeps them
let code = 32
let bit = 32
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 1
let lo_v = -4e-3
let hi_v = 4e-3
let decisions = vector(10)
let pass = 0
let slides = 0
let found = 0
let c = 0
let tsample = 0
let step = 0
let first = 0
let threshold = 0
let thresholds = vector(2)
let founds = vector(2)
let round = 0
let search_code = 32
let trim_step = 0

* noise of the preamplifier
noise v(pa,qa) vnoise dec 20 1e4 1e11
setplot noise1
write model_comp_noise.raw
op
let vth_latch = @n.xlv.nsg13_lv_nmos[vth]
let id_pair = @n.xpa1.nsg13_lv_nmos[ids]
echo model_comp: latch threshold $&vth_latch V, pair branch $&id_pair A

* comparator transient at 1 mV of overdrive, six decisions
save v(clk) v(xdut.p) v(xdut.q) v(dec) i(vctl)
tran 10p 70n 0 20p
write model_comp_tran.raw
destroy all

* calibration as the logic runs it, trial bit from 32 down, cleared when DEC reads 1
save v(dec)
alterparam calon = 1
while bit ge 1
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
  reset
  tran 20p 22n
  meas tran decision find v(dec) at=20.7n
  if decision gt half
    let code = code - bit
  end
  destroy $curplot
  let bit = floor(bit / 2)
  if bit ge 1
    let code = code + bit
  end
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
alterparam calon = 0
echo model_comp: trim code $&code

* Find the INP - INN threshold at that code and at its neighbour, which gives the step,
* first in 1 mV steps, then in 1/8 mV steps. A window that misses the threshold slides
* by seven steps, at most three times.
while round lt 2
  let search_code = code
  if round eq 1
    let search_code = code + 1
    if code eq 63
      let search_code = code - 1
    end
  end
  let bit0 = search_code - 2 * floor(search_code / 2)
  let bit1 = floor(search_code / 2) - 2 * floor(search_code / 4)
  let bit2 = floor(search_code / 4) - 2 * floor(search_code / 8)
  let bit3 = floor(search_code / 8) - 2 * floor(search_code / 16)
  let bit4 = floor(search_code / 16) - 2 * floor(search_code / 32)
  let bit5 = floor(search_code / 32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  let lo_v = thresholds[0] - 4e-3
  let hi_v = thresholds[0] + 4e-3
  let pass = 0
  let slides = 0
  let found = 0
  while pass lt 2
    alterparam lo = $&lo_v
    alterparam hi = $&hi_v
    reset
    tran 20p 121n
    let c = 1
    while c le 9
      let tsample = 2e-9 + c * 12.5e-9 + 6.2e-9
      meas tran dsample find v(dec) at=$&tsample
      let decisions[c] = dsample gt half
      let c = c + 1
    end
    destroy $curplot
    let step = (hi_v - lo_v) / 8
    if decisions[1] eq 1
      let lo_v = lo_v - 7 * step
      let hi_v = hi_v - 7 * step
      let slides = slides + 1
    else
      if decisions[9] eq 0
        let lo_v = lo_v + 7 * step
        let hi_v = hi_v + 7 * step
        let slides = slides + 1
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
        let found = pass
      end
    end
    if slides gt 3
      let pass = 2
    end
  end
  if found eq 2
    let thresholds[round] = (lo_v + hi_v) / 2
    let founds[round] = 1
  end
  let round = round + 1
end
if founds[0] eq 1
  let threshold = thresholds[0]
  echo model_comp: threshold after calibration $&threshold V
else
  echo model_comp: the threshold after calibration was not bracketed
end
if founds[1] eq 1
  let trim_step = abs(thresholds[1] - thresholds[0])
  echo model_comp: trim step $&trim_step V
else
  echo model_comp: the neighbouring threshold was not bracketed
end
.endc
.end
