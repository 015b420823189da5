* whetcap bias reference

.subckt bias VIN EN VSS IB

* enable level shift to VIN
* long pull-up so it leaks only a few nA against XMQ while EN is high
XMQU Q EN VIN VIN sg13_hv_pmos w=0.3u l=20u
XMQ Q EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPI P Q VIN VIN sg13_hv_pmos w=1u l=0.5u
XMNI P Q VSS VSS sg13_hv_nmos w=1u l=0.5u

* beta multiplier, 8:1 pair in weak inversion
XM1 N1 N1 F VSS sg13_hv_nmos w=4u l=2u
XM2 IB N1 NR VSS sg13_hv_nmos w=32u l=2u ng=8
XR1 NR F VSS rppd w=0.5u l=270u
XM3 IB IB VIN VIN sg13_hv_pmos w=1u l=1u
XM4 N1 IB VIN VIN sg13_hv_pmos w=1u l=1u

* enable footer, sized for a small drop at EN = 1.08 V
XMF F EN VSS VSS sg13_hv_nmos w=4u l=0.5u

* park IB at VIN while disabled
XMOFF IB P VIN VIN sg13_hv_pmos w=1u l=0.5u

* start-up: S is preset to VIN while EN is low and pulls IB down through a
* long device, so the consumers see a few times their final current at most
XMSU S EN VIN VIN sg13_hv_pmos w=0.3u l=20u
* S also follows a VIN ramp that comes with EN already high
XCSU VIN S cap_cmim w=7u l=7u
* a small IB copy ends the start-up as soon as the mirrors conduct, which
* keeps the IB undershoot short
XMKP K IB VIN VIN sg13_hv_pmos w=0.5u l=4u
XMKD K K F VSS sg13_hv_nmos w=0.3u l=1u
XMK S K F VSS sg13_hv_nmos w=4u l=1u
XMST IB S F VSS sg13_hv_nmos w=0.3u l=10u

* estimated wire load of IB to vctl and limiter
XCW IB VSS cparasitic c=30f
.ends bias
