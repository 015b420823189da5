* vctl under the control load

* supplies and enable
VVIN VIN0 0 PWL(0 0 200n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 1u 0 1.0001u {vclk})
REN EN0 EN 50

* blocks, vctl supply metered on its own
XBIAS VIN EN 0 IB bias
VMVCTL VIN VINV 0
XVCTL VINV EN IB VCTL 0 PG vctl

* IB load of the limiter mirrors
XMLOAD1 0 IB VIN VIN sg13_hv_pmos w=2u l=1u
XMLOAD2 0 IB VIN VIN sg13_hv_pmos w=2u l=1u

* control load: 5 uA from 8 us, 0.5 pC spikes at 80 MHz from 9 to 11 us
ILOW VCTL 0 PWL(0 0 8u 0 8.01u 5u)
ISPIKE VCTL 0 PULSE(0 4m 9u 125p 125p 1p 12.5n 160)

.control
set num_threads=1
echo "vctl_load: VIN ramp, EN at 1 us, no load to 8 us, 5 uA, spikes 9 to 11 us"
tran 20p 12u uic
meas tran iq_a avg i(VMVCTL) from=7.5u to=8u
meas tran tpg when v(PG)=0.5 rise=1
meas tran vctl_min_v min v(VCTL) from=8.8u to=12u
meas tran vctl_max_v max v(VCTL) from=8.8u to=12u
meas tran vctl_noload_v max v(VCTL) from=1u to=8u
meas tran pg_early_max_v max v(PG) from=0 to=1.02u
let iq_ua = iq_a * 1e6
let t_pg_ns = (tpg - 1u) * 1e9
print iq_ua t_pg_ns
.endc

.end
