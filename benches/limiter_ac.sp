* limiter loop gain and phase margin

.param idem=0

* supplies, enable and reference
VVIN VIN0 0 {vdd}
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 {vclk}
REN EN0 EN 50
VVREF VREF0 0 0.6
RVREF VREF0 VREF 1k
CVREF VREF 0 1p

* bias and control supply as in the converter, with 20 uA of control load
XBIAS VIN EN 0 IB bias
XVCTL VIN EN IB VREF VCTL 0 PG vctl
RCTL VCTL 0 57.5k

* VOUT held at 0.9 V by the converter: 500 pF and its regulation
VVOUT VOUT0 0 0.9
RVOUT VOUT0 VOUT 10
CVOUT VOUT 0 500p

* limiter core with the loop opened between VTOP and its sense input, so the
* clamp driver and sag detector stay inside the loop; the file is read in
* because the core is not a cell of its own
.include $ROOT/spice/limiter.spice
XLIM VIN VOUT VTOP VREF EN IB 0 VTS limiter_core
LBREAK VTOP VTS 1k
CINJ XINJ VTS 1
VINJ XINJ 0 DC 0 AC 1

* power-stage demand as a DC current from VTOP to VOUT
IDEM VTOP VOUT DC {idem}

.control
set num_threads=1
let pmlist = vector(5)
let fclist = vector(5)
let demands = vector(5)
let demands[0] = 0
let demands[1] = 0.1m
let demands[2] = 0.5m
let demands[3] = 1.0m
let demands[4] = 1.5m
let bad = 0
let k = 0
while k < 5
  let d = demands[k]
  alterparam idem = $&d
  reset
  echo "limiter_ac: demand $&d A"
  ac dec 40 10 3g
  let tloop = -v(VTOP)/v(VTS)
  let tmag = db(tloop)
  let tph = 180/pi*cph(tloop)

  * measure only where the gain crosses 0 dB, since a measure that finds
  * nothing fails the run; in dropout (1.5 mA at the slow corner) the pass is
  * in triode and the gain stays below 0 dB
  let fcross = -1
  let phcross = 0
  let tmag_top = vecmax(tmag)
  let tmag_end = tmag[length(tmag) - 1]
  if tmag_top > 0
    if tmag_end < 0
      meas ac fcross when tmag=0 fall=1
      meas ac phcross find tph at=fcross
    end
  end
  if fcross > 0
    * wrap the unwrapped phase into -180 to 180 degrees
    let phwrap = phcross - 360*floor((phcross+180)/360)
    let pmlist[k] = 180 + phwrap
    let fclist[k] = fcross
  else
    * no crossover: stable only if the loop gain is below one everywhere
    if tmag[0] < 0
      let pmlist[k] = 180
      let fclist[k] = 0
      echo "limiter_ac: loop gain below 0 dB at every frequency (dropout)"
    else
      let bad = bad + 1
      echo "limiter_ac: no crossover found"
    end
  end
  let pm_now = pmlist[k]
  let fc_now_mhz = fclist[k] / 1e6
  echo "limiter_ac: pm $&pm_now deg, crossover $&fc_now_mhz MHz"
  destroy
  let k = k + 1
end

* a missing crossover fails the bench
if bad > 0
  let pm_deg = -1
else
  let pm_deg = vecmin(pmlist)
end
let fc_mhz_at_0p1ma = fclist[1] / 1e6

* current into VOUT at zero demand, positive when charge is pushed into VOUT
alterparam idem = 0
reset
op
let ivout_zero_na = i(VVOUT) * 1e9
print pm_deg fc_mhz_at_0p1ma ivout_zero_na
.endc

.end
