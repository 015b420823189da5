* bias start-up from an all-zero state

.param ten0=0 ten1=200n

* supplies and enable
VVIN VIN0 0 PWL(0 0 200n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 {ten0} 0 {ten1} {vclk})
REN EN0 EN 50

* reference
XBIAS VIN EN 0 IB bias

* IB load: the mirror copies in vctl and limiter, one of them metered
XMMETER DM IB VIN VIN sg13_hv_pmos w=1u l=1u
VMETER DM 0 0
XMLOAD1 0 IB VIN VIN sg13_hv_pmos w=1u l=1u
XMLOAD2 0 IB VIN VIN sg13_hv_pmos w=1u l=1u
XMLOAD3 0 IB VIN VIN sg13_hv_pmos w=2u l=1u
XMLOAD4 0 IB VIN VIN sg13_hv_pmos w=2u l=1u

.control
set num_threads=1
let ihalf = 0.25u

* run VIN and EN ramping together
echo "bias_startup: VIN and EN ramp together from zero"
alterparam ten0=0
alterparam ten1=200n
reset
tran 0.5n 1u uic
meas tran iramp find i(VMETER) at=1u

* run EN rising 1 us after VIN
echo "bias_startup: VIN first, EN rises at 1 us"
alterparam ten0=1u
alterparam ten1=1.0001u
reset
tran 0.5n 2u uic
meas tran ioff find i(VMETER) at=0.99u
meas tran ilate find i(VMETER) at=2u
let oklate = ilate ge ihalf

let okramp = tran1.iramp ge ihalf
let started = okramp and oklate
let iref_ua = ilate * 1e6
let ioff_na = ioff * 1e9
print started iref_ua ioff_na
.endc

.end
