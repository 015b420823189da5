* limiter demand steps, soft start and disable

* supplies, enable and reference
VVIN VIN0 0 PWL(0 0 100n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 0.5u 0 0.5001u {vclk} 7.5u {vclk} 7.5001u 0)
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

* limiter, its supply metered on its own
VMLIM VIN VINL 0
XLIM VINL VOUT VTOP VREF EN IB 0 limiter

* demand packets from VTOP to VOUT, each drawn over about 10 ns
* 0 to 3 mA at 3.5 us: 37.5 pC every 12.5 ns
IP3M VTOP VOUT PULSE(0 3.75m 3.5u 1n 1n 9n 12.5n 80)
* 3 to 0.5 mA at 4.5 us, and 0.05 to 0.5 mA at 6.5 us: 20 pC every 40 ns
IP05A VTOP VOUT PULSE(0 2m 4.5u 1n 1n 9n 40n 25)
IP05B VTOP VOUT PULSE(0 2m 6.5u 1n 1n 9n 40n 25)
* 0.05 mA from 5.5 us: 20 pC every 400 ns
IP005 VTOP VOUT PULSE(0 2m 5.5u 1n 1n 9n 400n 3)

.control
set num_threads=1
echo "limiter_tran: EN at 0.5 us, 3 mA at 3.5 us, 0.5 mA at 4.5 us, 0.05 mA at 5.5 us, 0.5 mA at 6.5 us, EN low at 7.5 us"
tran 0.2n 7.9u
let vlim = v(VTOP) - v(VOUT)

* soft start, to within 2 % of the settled value at zero demand
meas tran vlim_rest avg vlim from=3u to=3.5u
let vsoft = 0.98 * vlim_rest
meas tran tsoft when vlim=vsoft rise=1 td=0.5u
let t_soft_ns = (tsoft - 0.5u) * 1e9

* limits while enabled
meas tran vlim_max_v max vlim from=0.5u to=7.5u
meas tran vlim_min_v min vlim from=3.5u to=7.5u

* sag for the 0 to 3 mA and the 0.05 to 0.5 mA steps
meas tran vmin3 min vlim from=3.5u to=4.5u
meas tran vpre05 avg vlim from=6.1u to=6.5u
meas tran vmin05 min vlim from=6.5u to=7.5u
let sag3 = vlim_rest - vmin3
let sag05 = vpre05 - vmin05
let sag_max_v = max(sag3, sag05)

* sag of the level each 0.5 mA packet starts from, against the level before
* the step; this level sets the charge a phase-1 toggle takes
let pre_step = 0
meas tran pre_step find vlim at=6.4995u
let train_min = pre_step
let n = 1
while n < 25
  let tn = 6.5u + n * 40n - 0.5n
  let vn = 0
  meas tran vn find vlim at=$&tn
  if vn < train_min
    let train_min = vn
  end
  let n = n + 1
end
let train_sag_mv = (pre_step - train_min) * 1e3

* quiescent at zero demand, and the load on VREF
meas tran iq_a avg i(VMLIM) from=3u to=3.5u
meas tran ivref_a avg i(VVREF) from=3u to=3.5u
let iq_limiter_ua = iq_a * 1e6
let vref_load_na = -ivref_a * 1e9

* current into VOUT at zero demand, positive when charge is pushed into VOUT
meas tran ivout_a avg i(VVOUT) from=3u to=3.5u
let ivout_zero_ua = ivout_a * 1e6

* pass current slew, read from the limiter supply current
meas tran tup1 when i(VMLIM)=0.5m rise=1 td=3.5u
meas tran tup2 when i(VMLIM)=2.5m rise=1 td=3.5u
meas tran tdown1 when i(VMLIM)=2.5m fall=1 td=4.5u
meas tran tdown2 when i(VMLIM)=1m fall=1 td=4.5u
let slew_up_ua_ns = 2e-3 / (tup2 - tup1) * 1e-3
let slew_down_ua_ns = 1.5e-3 / (tdown2 - tdown1) * 1e-3

* operating point at 0.5 mA
meas tran vlim_avg_v avg vlim from=5u to=5.5u

* disable: VTOP tied to VOUT
meas tran vlim_after_disable_v find vlim at=7.7u
print t_soft_ns sag3 sag05 sag_max_v train_sag_mv iq_limiter_ua vref_load_na ivout_zero_ua slew_up_ua_ns slew_down_ua_ns
.endc

.end
