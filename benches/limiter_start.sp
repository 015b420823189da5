* limiter start into a loaded output

.param rload=900 iload=0

* supplies, enable and reference
VVIN VIN0 0 PWL(0 0 100n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 0.5u 0 0.5001u {vclk})
REN EN0 EN 50
VVREF VREF0 0 0.6
RVREF VREF0 VREF 1k
CVREF VREF 0 1p

* bias and control supply as in the converter, with 20 uA of control load
XBIAS VIN EN 0 IB bias
XVCTL VIN EN IB VREF VCTL 0 PG vctl
RCTL VCTL 0 57.5k

* output with no converter: 500 pF and the load, VTOP = VOUT = 0 at enable
CVOUT VOUT 0 500p
RLOAD VOUT 0 {rload}
* current load with 50 mV of compliance, as a transistor sink has
BLOAD VOUT 0 I = {iload} * min(1, max(0, v(VOUT) / 50m))

XLIM VIN VOUT VTOP VREF EN IB 0 limiter

.control
set num_threads=1
let tstart = vector(2)
let vpeak = vector(2)
let k = 0
while k < 2
  if k = 0
    alterparam rload = 900
    alterparam iload = 0
    echo "limiter_start: 900 ohm load"
  else
    alterparam rload = 1e9
    alterparam iload = 1m
    echo "limiter_start: 1 mA current load"
  end
  reset
  tran 0.5n 3u
  let vlim = v(VTOP) - v(VOUT)

  * settled value, and the last entry into its 2 % band
  meas tran vset avg vlim from=2.5u to=3u
  meas tran vpk max vlim from=0.5u to=3u
  * use gt, since > on a control line redirects the output to a file
  let band = 0.02 * vset
  let deviation = abs(vlim - vset)
  let outside = deviation gt band
  meas tran tin when outside=0.5 fall=last
  let tstart[k] = tin - 0.5u
  let vpeak[k] = vpk

  * a start that never reaches VLIM fails the bench
  if vset < 0.9
    let tstart[k] = 1e-3
    echo "limiter_start: VTOP - VOUT settled at $&vset V, no start"
  end
  let t_now_ns = tstart[k] * 1e9
  echo "limiter_start: settled at $&vset V, within 2 % after $&t_now_ns ns, peak $&vpk V"
  destroy all
  let k = k + 1
end

let t_start_us = vecmax(tstart) * 1e6
let vlim_peak_start_v = vecmax(vpeak)
print t_start_us vlim_peak_start_v
.endc

.end
