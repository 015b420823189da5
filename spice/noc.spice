* non-overlapping clock generator
.subckt noc S ON VCTL VSS P1 P1B P2 P2B

* input gating, S = 1 asks for phase 1; ON = 0 holds phase 2, the state in
* which both plates of every capacitor are held (start-up and disable)
XMAP1 NA S VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u ng=1
XMAP2 NA ON VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u ng=1
XMAN1 NA S NAS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMAN2 NAS ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMBP NB NA VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN NB NA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* break-before-make NORs, each held off by the other phase's delayed output
XMC1P1 P1X NA C1M VCTL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMC1P2 C1M D2 VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMC1N1 P1X NA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1N2 P1X D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2P1 P2X NB C2M VCTL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMC2P2 C2M D1 VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMC2N1 P2X NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2N2 P2X D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffers
* each output drives one ls_up coupling capacitor (74 fF plus its plate parasitic)
* or two sc_cell driver inputs, and the unit's wiring
XMO1BP P1B P1X VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
XMO1BN P1B P1X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMO1P P1 P1B VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
XMO1N P1 P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMO2BP P2B P2X VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
XMO2BN P2B P2X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMO2P P2 P2B VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
XMO2N P2 P2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCW1 P1 VSS cparasitic c=20f
XCW1B P1B VSS cparasitic c=10f
XCW2 P2 VSS cparasitic c=20f
XCW2B P2B VSS cparasitic c=10f

* dead-time delays, taken from the buffered outputs
* long-channel inverters set about 1 ns, more than the ls_up delay and
* its skew, so the H-side switches need no replica path
XMD1AP D1A P1 VCTL VCTL sg13_lv_pmos w=0.3u l=1u ng=1
XMD1AN D1A P1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMD1BP D1 D1A VCTL VCTL sg13_lv_pmos w=0.3u l=1u ng=1
XMD1BN D1 D1A VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMD2AP D2A P2 VCTL VCTL sg13_lv_pmos w=0.3u l=1u ng=1
XMD2AN D2A P2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMD2BP D2 D2A VCTL VCTL sg13_lv_pmos w=0.3u l=1u ng=1
XMD2BN D2 D2A VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends noc
