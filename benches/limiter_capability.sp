* limiter capability on the packet train of a full-load output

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

* VOUT held at its lower limit, 0.88 V, by the converter
VVOUT VOUT0 0 0.88
RVOUT VOUT0 VOUT 10
CVOUT VOUT 0 500p

VMLIM VIN VINL 0
XLIM VINL VOUT VTOP VREF EN IB 0 limiter

* 1.3 mA out with every clock firing: a 16 pC phase-1 packet on every second
* 80 MHz clock, 0.64 mA from VTOP, from 2 us
IPK VTOP VOUT PULSE(0 1.6m 2u 1n 1n 9n 25n 120)

.control
set num_threads=1
echo "limiter_capability: 16 pC every 25 ns from 2 us, VOUT at 0.88 V"
tran 0.2n 5u
let vlim = v(VTOP) - v(VOUT)

* lowest level a packet starts from over the last microsecond of the train
let pre_min = 10
let n = 80
while n < 120
  let tn = 2u + n * 25n - 0.5n
  let vn = 0
  meas tran vn find vlim at=$&tn
  if vn < pre_min
    let pre_min = vn
  end
  let n = n + 1
end
let vlim_train_min_v = pre_min
meas tran iin_a avg i(VMLIM) from=3u to=5u
let iin_ma = iin_a * 1e3
print vlim_train_min_v iin_ma
.endc

.end
