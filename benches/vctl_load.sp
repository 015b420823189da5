* vctl under the converter's control load

* supplies, enable with a 1 us disable, reference
VVIN VIN0 0 PWL(0 0 200n {vdd})
RVIN VIN0 VIN1 0.5
LVIN VIN1 VIN 1n
VEN EN0 0 PWL(0 0 1u 0 1.0001u {vclk} 6u {vclk} 6.0001u 0 7u 0 7.0001u {vclk})
REN EN0 EN 50
VVREF VREF0 0 0.6
RVREF VREF0 VREF 1k
XCREF VREF 0 cap_cmim w=25.8u l=25.8u

* blocks, the stage's supply metered on its own
XBIAS VIN EN 0 IB bias
VMVCTL VIN VINV 0
XVCTL VINV EN IB VREF VCTL 0 PG vctl

* IB load of the limiter mirrors
XMLOAD1 0 IB VIN VIN sg13_hv_pmos w=2u l=1u
XMLOAD2 0 IB VIN VIN sg13_hv_pmos w=2u l=1u

* Load VCTL with inverters that charge a capacitor at every rising edge of
* the 80 MHz clock, so the charge scales with VCTL and vanishes with it.
* Each clock input idles high, with the capacitor discharged, and goes low
* for half a period from a rising edge.
VMLOAD VCTL VLOAD 0

* zero-load profile, comparator 0.14 pC and clock gate 12.5 fC an edge
* (0.16 pF at 0.95 V), from 0.5 to 11.5 us; no clock after that
VCKZ CKZ0 0 PULSE({vclk} 0 0.5u 100p 100p 6.15n 12.5n 880)
RCKZ CKZ0 CKZ 50
XMZP LZ CKZ VLOAD VLOAD sg13_lv_pmos w=2u l=0.13u
XMZN LZ CKZ 0 0 sg13_lv_nmos w=1u l=0.13u
XCZ LZ 0 cap_cmim w=10.3u l=10.3u

* full-load addition, 0.31 pC an edge (0.33 pF), from 3 to 4.5 us and from
* 9 to 10 us, each window starting and ending at a clock edge
VCKF1 CKF10 0 PULSE({vclk} 0 3u 100p 100p 6.15n 12.5n 120)
RCKF1 CKF10 CKF1 50
XMF1P LF1 CKF1 VLOAD VLOAD sg13_lv_pmos w=4u l=0.13u
XMF1N LF1 CKF1 0 0 sg13_lv_nmos w=2u l=0.13u
XCF1 LF1 0 cap_cmim w=14.8u l=14.8u
VCKF2 CKF20 0 PULSE({vclk} 0 9u 100p 100p 6.15n 12.5n 80)
RCKF2 CKF20 CKF2 50
XMF2P LF2 CKF2 VLOAD VLOAD sg13_lv_pmos w=4u l=0.13u
XMF2N LF2 CKF2 0 0 sg13_lv_nmos w=2u l=0.13u
XCF2 LF2 0 cap_cmim w=14.8u l=14.8u

.control
set num_threads=1
save v(VCTL) v(PG) v(EN) i(VMVCTL) i(VMLOAD)
echo "vctl_load: EN at 1 us, full load 3 to 4.5 us, EN low 6 to 7 us, full load 9 to 10 us, no load from 11.5 us"
tran 0.5n 13.5u uic

* PG edges
meas tran tpg1 when v(PG)=0.475 rise=1
meas tran tpgf1 when v(PG)=0.475 fall=1
meas tran tpg2 when v(PG)=0.475 rise=2
let t_pg_ns = (tpg1 - 1u) * 1e9
let t_pg_restart_ns = (tpg2 - 7u) * 1e9
let t_pg_off_ns = (tpgf1 - 6u) * 1e9

* VCTL while PG is high, and over the whole run
meas tran vmin1 min v(VCTL) from=tpg1 to=tpgf1
meas tran vmin2 min v(VCTL) from=tpg2 to=13.5u
let vctl_min_v = min(vmin1, vmin2)
meas tran vctl_max_v max v(VCTL) from=0 to=13.5u
meas tran vctl_start_max_v max v(VCTL) from=1u to=2.5u
meas tran vctl_restart_max_v max v(VCTL) from=7u to=8.5u

* levels of the three profiles
meas tran vctl_zero_load_v avg v(VCTL) from=2.5u to=3u
meas tran vctl_full_load_v avg v(VCTL) from=4u to=4.5u
meas tran vctl_no_load_v avg v(VCTL) from=13u to=13.5u
meas tran vmin_step_up min v(VCTL) from=3u to=4.5u
meas tran vmax_step_down max v(VCTL) from=4.5u to=6u
meas tran vmax_no_load max v(VCTL) from=11.5u to=13.5u

* PG before EN and while EN is low
meas tran pg_early_max_v max v(PG) from=0 to=1.02u
meas tran pg_off_max_v max v(PG) from=6.4u to=7.02u

* stage current from VIN less the current it delivers, zero-load profile
* after the second full-load window, and the whole stage current unloaded
meas tran ivin_a avg i(VMVCTL) from=10.5u to=11.5u
meas tran iload_a avg i(VMLOAD) from=10.5u to=11.5u
meas tran iload_full_a avg i(VMLOAD) from=3.5u to=4.5u
meas tran ivin_no_load_a avg i(VMVCTL) from=12.5u to=13.5u
let iq_ua = (ivin_a - iload_a) * 1e6
let iq_no_load_ua = ivin_no_load_a * 1e6
let iload_zero_ua = iload_a * 1e6
let iload_full_ua = iload_full_a * 1e6
print vctl_min_v iq_ua iq_no_load_ua iload_zero_ua iload_full_ua t_pg_ns t_pg_restart_ns t_pg_off_ns
.endc

.end
