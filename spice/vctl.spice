* whetcap control supply

.subckt vctl VIN EN IB VREF VCTL VSS PG
XCORE VIN EN IB VREF VCTL VSS PG FB FB vctl_core
.ends vctl

* The core brings out the divider tap FB and the amplifier's input FBI, so
* that a testbench can open the loop between them.
.subckt vctl_core VIN EN IB VREF VCTL VSS PG FB FBI

* enable level shift, Q is high while EN is low
* long pull-up so it leaks only a few nA against XMQ while EN is high
XMQU Q EN VIN VIN sg13_hv_pmos w=0.3u l=20u
XMQ Q EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPI P Q VIN VIN sg13_hv_pmos w=1u l=0.5u
XMNI P Q VSS VSS sg13_hv_nmos w=1u l=0.5u

* hold G and X low for about 100 ns after EN rises, because the bias's
* start-up kick would otherwise run the boost at several times its current
XRHOLD Q QS VSS rppd w=0.5u l=960u
XCHOLD QS VSS cap_cmim w=10u l=10u

* EN in the L domain: Q follows a falling EN only after about 350 ns, so the
* fast disable paths use ENB
XMENP ENB EN VCTL VCTL sg13_hv_pmos w=1u l=0.5u
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.5u

* bias mirror for the sinks, one IB
XMNBP NB IB VIN VIN sg13_hv_pmos w=1u l=1u
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=2u

* follower, bulk on VSS: in weak inversion the body effect lowers its output
* resistance to Ut/I. 288 um keeps it in weak inversion up to about 40 uA and
* lets it charge the decoupling at 0.5 mA with G below VIN at slow.
XMFOL VIN G VCTL VSS sg13_hv_nmos w=288u l=0.5u ng=32

* The gate G sits one replica diode above the integrator node X. The boost
* passes the diode into CX, so the diode drop rises with the boost as the
* follower's drop rises with the charging current of the decoupling, and VCTL
* tracks X without lagging it. The diode is 1/90 of the follower, a little
* below the ratio of CX to the decoupling (1/83), so that VCTL leads X at
* every corner of the capacitors. Outside the boost it carries a quarter of the
* integrator's pull-up, below the follower's density at 15 uA, so that VCTL
* can only sag, never rise, when the boost stops.
XMREP G G X VSS sg13_hv_nmos w=3.2u l=0.5u
XCX X VSS cap_cmim w=28.3u l=28.3u
* CX sets the integrator's crossover with the amplifier's gm. XCGX (1 pF)
* holds G to X, so the follower's gate capacitance cannot pull G along with
* a dip of VCTL.
XCGX G X cap_cmim w=25.8u l=25.8u

* hold G and X low while EN is low and during the hold, ENB at once and QS
* after the slow level shift
XMGOFF G QS VSS VSS sg13_hv_nmos w=1u l=0.5u
XMXOFF X QS VSS VSS sg13_hv_nmos w=1u l=0.5u
XMGDN G ENB VSS VSS sg13_hv_nmos w=2u l=0.5u
XMXDN X ENB VSS VSS sg13_hv_nmos w=2u l=0.5u

* divider and bleed, 19 units of 3.33 kohm: FB at 12 (0.95 V), PGT at 12.3
* (0.927 V); its 15 uA is the follower's least current
XRT1 VCTL NT1 VSS rppd w=0.5u l=38.47u
XRT2 NT1 PGT VSS rppd w=0.5u l=4.487u
XRT3 PGT FB VSS rppd w=0.5u l=1.923u
XRB FB VSS VSS rppd w=0.5u l=78.09u

* integrator, FBI against VREF into X
* The tail of 1.5 IB puts the crossover near 330 kHz, about 60 deg at no
* load, and the 4 um mirrors give about 45 dB of loop gain at DC.
XMOT T IB VIN VIN sg13_hv_pmos w=1.5u l=1u
XMOA DA VREF T T sg13_hv_pmos w=2u l=1u
XMOB DB FBI T T sg13_hv_pmos w=2u l=1u
XMOC DA DA VSS VSS sg13_hv_nmos w=1u l=4u
XMOD DB DB VSS VSS sg13_hv_nmos w=1u l=4u
XMOE F DB VSS VSS sg13_hv_nmos w=1u l=4u
* The pull-up is split 3:1 between X and the diode into X, so all of it
* still ends in X. The sink is 5 % wider to cancel the channel-length
* modulation of the mirrors at their unequal drain voltages.
XMOF F F VIN VIN sg13_hv_pmos w=4u l=2u
XMOG X F VIN VIN sg13_hv_pmos w=3u l=2u
XMOGD G F VIN VIN sg13_hv_pmos w=1u l=2u
XMOH X DA VSS VSS sg13_hv_nmos w=1.05u l=4u

* start-up boost, runs until about 1 us after E is set
* The tail of 2 IB mirrored 18 times charges X at 3 to 5 V/us, so VCTL
* reaches PGT within 0.5 us at every corner and the follower's charging
* current stays near 0.5 mA. The sink XMBOFF takes 0.53 of the tail first,
* so the boost fades out below the set point and never pushes VCTL past it.
XMBT BT IB VIN VIN sg13_hv_pmos w=2u l=1u
XMBSE BS LATE BT VIN sg13_hv_pmos w=2u l=0.5u
XMBSQ BQ QS BS VIN sg13_hv_pmos w=2u l=0.5u
XMBA VSS VREF BQ BQ sg13_hv_pmos w=2u l=1u
XMBB BD FB BQ BQ sg13_hv_pmos w=2u l=1u
XMBOFF BD NB VSS VSS sg13_hv_nmos w=1.06u l=2u
XMBDI BD BD VSS VSS sg13_hv_nmos w=1u l=1u
XMBE BF BD VSS VSS sg13_hv_nmos w=3u l=1u
XMBFD BF BF VIN VIN sg13_hv_pmos w=1u l=0.5u
XMBG G BF VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2

* LATE follows E after about 1 us, so the boost can still lift VCTL while the
* diode's drop settles. A falling E resets it at once through XMLRST.
XRLATE BST EL VSS rppd w=0.5u l=960u
XCLATE EL VSS cap_cmim w=34u l=34u
XMLRST EL E VIN VIN sg13_hv_pmos w=1u l=0.5u
XMLTP LATE EL VIN VIN sg13_hv_pmos w=1u l=0.5u
XMLTN LATE EL VSS VSS sg13_hv_nmos w=1u l=0.5u

* supply-good comparator, PGT against VREF, off once E is set
* 4 IB for a quick decision near the threshold, only until E is set
XMCT TC0 IB VIN VIN sg13_hv_pmos w=4u l=1u
XMCS TC E TC0 VIN sg13_hv_pmos w=1u l=0.5u
XMCA CA VREF TC TC sg13_hv_pmos w=2u l=1u
XMCB CB PGT TC TC sg13_hv_pmos w=2u l=1u
XMCC CA CA VSS VSS sg13_hv_nmos w=2u l=2u
XMCD CB CB VSS VSS sg13_hv_nmos w=2u l=2u
XMCE CF CA VSS VSS sg13_hv_nmos w=2u l=2u
XMCF CF CF VIN VIN sg13_hv_pmos w=2u l=1u
XMCG E CF VIN VIN sg13_hv_pmos w=2u l=1u
XMCH E CB VSS VSS sg13_hv_nmos w=2u l=2u
* E is held low while EN is low and during the hold
XMEOFF E QS VSS VSS sg13_hv_nmos w=1u l=0.5u
XMEDN E ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
* E latches once set, so the 80 MHz ripple cannot toggle PG
* the 4 um keeper is weak enough for XMEDN to reset it at once
XMLI EB E VIN VIN sg13_hv_pmos w=1u l=0.5u
XMLN EB E VSS VSS sg13_hv_nmos w=1u l=0.5u
XMLK E EB VIN VIN sg13_hv_pmos w=0.5u l=4u
XMBP BST E VIN VIN sg13_hv_pmos w=1u l=0.5u
XMBN BST E VSS VSS sg13_hv_nmos w=1u l=0.5u

* decoupling, 4 x 2900 um2 of thin gate oxide, about 100 pF at 0.95 V
* The 0.45 pC of a full-load clock edge moves VCTL by 4.5 mV. The PMOS is used
* in accumulation because the NMOS in inversion leaks about 0.7 nA/um2
* through its gate at fast and 105 C, 8 uA for the whole array.
XCD1 VSS VCTL VSS VSS sg13_lv_pmos w=290u l=10u ng=29
XCD2 VSS VCTL VSS VSS sg13_lv_pmos w=290u l=10u ng=29
XCD3 VSS VCTL VSS VSS sg13_lv_pmos w=290u l=10u ng=29
XCD4 VSS VCTL VSS VSS sg13_lv_pmos w=290u l=10u ng=29

* PG in the L domain, driven from BST because E can sit slightly above VSS
* during the hold and would leave an HV inverter on VCTL floating
* minimum lv inverters, PG drives only the logic's reset input
XMPGP GOOD BST VCTL VCTL sg13_hv_pmos w=2u l=0.5u
XMPGN GOOD BST VSS VSS sg13_hv_nmos w=1u l=0.5u
XMIP PGB GOOD VCTL VCTL sg13_lv_pmos w=0.5u l=0.13u
XMIN PGB GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOP PG PGB VCTL VCTL sg13_lv_pmos w=1u l=0.13u
* hold PG low while VCTL is still too low for the lv inverters
XMPGD PG BST VSS VSS sg13_hv_nmos w=1u l=0.5u
XMON PG PGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads of the gate and the integrator
XCWG G VSS cparasitic c=20f
XCWX X VSS cparasitic c=10f
.ends vctl_core
