* shunt: start-up charge into the output, release at READY, off while disabled

* supplies, enable, reference
VVIN VIN0 0 PWL(0 0 100n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 0.2u 0 0.2001u {vclk} 2.0u {vclk} 2.0001u 0)
REN EN0 EN 50
VVREF VREF0 0 0.6
RVREF VREF0 VREF 1k
XCREF VREF 0 cap_cmim w=25.8u l=25.8u

* READY from the VCTL domain, 0.95 V through 50 ohm with a 100 ps edge
VRDY RDY0 0 PWL(0 0 1.5u 0 1.5001u 0.95 2.0u 0.95 2.0001u 0)
RRDY RDY0 READY 50

* bias, divider and the converter's output capacitance
XBIAS VIN EN 0 IB bias
XDIV VOUT 0 FB divider
COUT VOUT 0 660p

* start-up charge: 3 mA from 0.5 to 0.8 us, 0.1 mA to 1.2 us, 0.1 mA again after READY
IIN 0 VOUT PWL(0 0 0.5u 0 0.51u 3m 0.8u 3m 0.81u 0.1m 1.2u 0.1m 1.21u 0 1.6u 0 1.61u 0.1m 1.7u 0.1m 1.71u 0)

* shunt, its supply and its output current metered on their own
VMVIN VIN VINS 0
VMOUT VOUT VOUTS 0
XSH VINS VOUTS FB VREF EN READY IB 0 shunt

.ic v(vout)=0.85

.control
set num_threads=1
echo "shunt_tran: EN at 0.2 us, 3 mA at 0.5 us, 0.1 mA at 0.8 us, READY at 1.5 us, EN low at 2 us"
tran 0.2n 2.6u
meas tran vout_3ma_v avg v(VOUT) from=0.7u to=0.8u
meas tran vout_01ma_v avg v(VOUT) from=1.1u to=1.2u
meas tran vout_peak_v max v(VOUT) from=0.3u to=1.5u
meas tran vout_release_v find v(VOUT) at=1.5u
meas tran ioff_ready_a avg i(VMOUT) from=1.8u to=2.0u
meas tran ioff_disabled_a avg i(VMOUT) from=2.3u to=2.6u
meas tran ivin_ready_a avg i(VMVIN) from=1.8u to=2.0u
meas tran ivin_active_a avg i(VMVIN) from=1.0u to=1.2u
meas tran ion_late_a max i(VMOUT) from=1.51u to=2.0u
meas tran vout_hold_min_v min v(VOUT) from=0.9u to=1.5u
meas tran vout_hold_max_v max v(VOUT) from=0.9u to=1.5u
let ioff_vout_na = max(abs(ioff_ready_a), abs(ioff_disabled_a)) * 1e9
let ioff_vin_na = ivin_ready_a * 1e9
let ivin_active_ua = ivin_active_a * 1e6
let ion_late_ua = ion_late_a * 1e6
print ioff_vout_na ioff_vin_na ivin_active_ua ion_late_ua
.endc

.end
