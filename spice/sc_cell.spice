* series-parallel cell
.subckt sc_cell VTOP VOUT VCTL VSS TOP BOT NXT P1H P2H P1L P2L EN13
* EN13 is kept for the gated 1/3-mode driver, which is not built yet, so it has no device.

* flying capacitor, 5 x 73 um squares = 40 pF (the kit's cap_cmim stays within 75 um a side)
* top plate on TOP, so the larger bottom-plate parasitic sits on BOT
XCF1 TOP BOT cap_cmim w=73u l=73u
XCF2 TOP BOT cap_cmim w=73u l=73u
XCF3 TOP BOT cap_cmim w=73u l=73u
XCF4 TOP BOT cap_cmim w=73u l=73u
XCF5 TOP BOT cap_cmim w=73u l=73u

* plate parasitics, estimated wire loads
* Metal5 bottom plate over 26600 um2 of field, about 7 aF/um2
XCPB BOT VSS cparasitic c=190f
XCPT TOP VSS cparasitic c=60f

* TOP-VTOP switch, phase 1, H domain
* 12 um for about 180 ohm at |Vgs| = VLIM
XMTP TOP GTP VTOP VTOP sg13_lv_pmos w=12u l=0.13u ng=6
XMTPD GTP P1H VTOP VTOP sg13_lv_pmos w=1.5u l=0.13u ng=1
XMTND GTP P1H VOUT VOUT sg13_lv_nmos w=0.75u l=0.13u ng=1
XCWTP GTP VSS cparasitic c=5f

* TOP-VOUT switch, phase 2, H domain, iNMOS with its p-well on VOUT
* 4 um for about 180 ohm at Vgs = VLIM
XMTN TOP GTN VOUT VOUT sg13_lv_nmos w=4u l=0.13u ng=2
XMTNP1 GTNB P2H VTOP VTOP sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTNN1 GTNB P2H VOUT VOUT sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTNP2 GTN GTNB VTOP VTOP sg13_lv_pmos w=1.2u l=0.13u ng=1
XMTNN2 GTN GTNB VOUT VOUT sg13_lv_nmos w=0.6u l=0.13u ng=1
XCWTN GTN VSS cparasitic c=5f

* BOT-VOUT switch, phase 1, L domain
* PMOS with its n-well on VOUT; Vgs is only -VOUT, so 16 um for about 200 ohm
XMBP BOT GBP VOUT VOUT sg13_lv_pmos w=16u l=0.13u ng=8
XMBPD GBP P1L VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
XMBND GBP P1L VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCWBP GBP VSS cparasitic c=5f

* BOT-VSS switch, phase 2, L domain
* 16 um, four times TOP-VOUT, so that at phase-2 entry the packet's return
* current pulls BOT only about 50 mV below VSS; the off BOT-VOUT PMOS, with
* its gate at VCTL, sees VCTL plus that dip
XMBN BOT GBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMBNP1 GBNB P2L VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMBNN1 GBNB P2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMBNP2 GBN GBNB VCTL VCTL sg13_lv_pmos w=4u l=0.13u ng=2
XMBNN2 GBN GBNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCWBN GBN VSS cparasitic c=8f

* link switch BOT-NXT, iNMOS with its p-well on BOT
* it conducts only in 1/3 mode; sized like the other NMOS switches
XMLK NXT GLK BOT BOT sg13_lv_nmos w=4u l=0.13u ng=2

* flying inverter on the plates, input NXT
* its rails are TOP and BOT, so it never sees more than the capacitor voltage
XMFP GLK NXT TOP TOP sg13_lv_pmos w=0.6u l=0.13u ng=1
XMFN GLK NXT BOT BOT sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends sc_cell
