* whetcap start-up shunt

.subckt shunt VIN VOUT FB VREF EN READY IB VSS

* enable level shift, QE is high while EN is low
* long pull-ups, so each draws only tens of nA while its input is high
XMQEU QE EN VIN VIN sg13_hv_pmos w=0.3u l=80u
XMQE QE EN VSS VSS sg13_hv_nmos w=1u l=0.5u

* READY level shift, QR is high while READY is low
* READY comes from the VCTL domain, so the pull-down is wide to win at slow
XMQRU QR READY VIN VIN sg13_hv_pmos w=0.3u l=80u
XMQR QR READY VSS VSS sg13_hv_nmos w=2u l=0.5u

* ACT = EN and not READY, static CMOS on VIN
XMA1 ENH QE VIN VIN sg13_hv_pmos w=1u l=0.5u
XMA2 ENH QE VSS VSS sg13_hv_nmos w=1u l=0.5u
XMN1 ACTB ENH VIN VIN sg13_hv_pmos w=1u l=0.5u
XMN2 ACTB QR VIN VIN sg13_hv_pmos w=1u l=0.5u
XMN3 ACTB ENH NA VSS sg13_hv_nmos w=1u l=0.5u
XMN4 NA QR VSS VSS sg13_hv_nmos w=1u l=0.5u

* tail, twenty times IB, switched off with ACTB
XMT TS IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2
XMTS T ACTB TS VIN sg13_hv_pmos w=4u l=0.5u

* comparator pair, FB against VREF
* the FB side drains straight to VSS; the VREF side works into a sink of half
* the tail, so DR swings high once FB passes VREF
XMPF VSS FB T T sg13_hv_pmos w=10u l=0.5u
XMPR DR VREF T T sg13_hv_pmos w=10u l=0.5u

* half-tail sink, mirrored from a copy of the tail
XMHS HS IB VIN VIN sg13_hv_pmos w=10u l=1u
XMHW HD ACTB HS VIN sg13_hv_pmos w=2u l=0.5u
XMHD HD HD VSS VSS sg13_hv_nmos w=2u l=1u
XMHL DR HD VSS VSS sg13_hv_nmos w=2u l=1u

* gain to full swing on VIN
* DR reaches only about 1.5 V, so the first inverter has a weak, long pull-up
* and trips near 0.7 V
XMI1P GB DR VIN VIN sg13_hv_pmos w=0.5u l=2u
XMI1N GB DR VSS VSS sg13_hv_nmos w=2u l=0.5u
XMI2P G GB VIN VIN sg13_hv_pmos w=4u l=0.5u
XMI2N G GB VSS VSS sg13_hv_nmos w=2u l=0.5u

* shunt, about 4 mA with its gate at VIN
* the loop is bang-bang: 4 mA into 660 pF moves VOUT about 6 mV a ns, so the
* 5 to 10 ns around the comparator sets a ripple of a few tens of mV below the
* set point
XMSH VOUT G VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4

* hold the shunt gate low while inactive
XMOFF G ACTB VSS VSS sg13_hv_nmos w=2u l=0.5u

* estimated wire load of the shunt gate
XCWG G VSS cparasitic c=10f
.ends shunt
