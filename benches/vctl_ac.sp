* vctl loop gain, opened at the integrator's input

.param iload=0

* supplies, reference
VVIN VIN 0 {vdd}
VEN EN 0 {vclk}
VVREF VREF0 0 0.6
RVREF VREF0 VREF 1k
XCREF VREF 0 cap_cmim w=25.8u l=25.8u

* blocks; the file is read here because signoff drops only the listed cells,
* the 1 GH choke keeps the operating point and the 1 F capacitor injects
XBIAS VIN EN 0 IB bias
.include $ROOT/spice/vctl.spice
XVCTL VIN EN IB VREF VCTL 0 PG FB FBI vctl_core
LBRK FB FBI 1G
CBRK FBI FAC 1
VBRK FAC 0 0 ac 1
ILOAD VCTL 0 {iload}

* IB load of the limiter mirrors
XMLOAD1 0 IB VIN VIN sg13_hv_pmos w=2u l=1u
XMLOAD2 0 IB VIN VIN sg13_hv_pmos w=2u l=1u

* start the operating point with E set, as after start-up
.nodeset v(xvctl.e)={vdd} v(xvctl.eb)=0 v(vctl)=0.95 v(xvctl.x)=1.0

.control
set num_threads=1
* no load, then the mean control load at the converter's zero load and 1 mA
let loads = vector(3)
let loads[0] = 0
let loads[1] = 12e-6
let loads[2] = 37e-6
let pm = vector(3)
let fc = vector(3)
let vout = vector(3)
let k = 0
while k < 3
  let now = loads[k]
  alterparam iload = $&now
  reset
  op
  let vout[k] = v(vctl)
  set level = "$&v(vctl)"
  set tap = "$&v(fb)"

  * Take the continuous phase from 1 Hz, where the loop gain is real and
  * positive, so the margin needs no wrapping.
  ac dec 40 1 100meg
  let t = -v(fb)/v(fbi)
  let ph = cph(t) * 180 / pi
  let fcx = -1
  meas ac fcx when vdb(t)=0 fall=last
  meas ac phx find ph at=fcx
  let pmx = 180 + phx

  * Report no margin if the phase does not start near zero, since the
  * continuous phase would then be a turn off.
  let ph0 = ph[0]
  if abs(ph0) > 45
    echo "vctl_ac: phase at 1 Hz is $&ph0 deg, not near zero"
    let pmx = 0
  end
  let pm[k] = pmx
  let fc[k] = fcx
  let mag0 = vdb(t)[0]
  echo "vctl_ac: load $&now A, VCTL $level V, FB $tap V, gain at 1 Hz $&mag0 dB and $&ph0 deg, crossover $&fcx Hz, margin $&pmx deg"
  let k = k + 1
end
let pm_min_deg = vecmin(pm)
let fc_min_khz = vecmin(fc) / 1e3
let fc_max_khz = vecmax(fc) / 1e3
let vctl_dc_spread_mv = (vecmax(vout) - vecmin(vout)) * 1e3
print pm_min_deg fc_min_khz fc_max_khz vctl_dc_spread_mv
.endc

.end
