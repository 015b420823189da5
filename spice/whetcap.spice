* whetcap converter top
.subckt whetcap VIN VOUT VSS CLK EN VREF MODE13 READY

* supplies and bias
XBIAS VIN EN VSS IB bias
XVCTL VIN EN IB VREF VCTL VSS PG vctl
XLIM VIN VOUT VTOP VREF EN IB VSS limiter
XSH VIN VOUT FB VREF EN READY IB VSS shunt

* regulation loop
XDIV VOUT VSS FB divider
XCMP VREF FB VREF CAL CLK VCTL VSS T0 T1 T2 T3 T4 T5 DEC comparator
XCTRL CLK EN PG DEC MODE13 CAL T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 PRE READY VCTL VSS ctrl

* input decoupling, 4 x 5 pF, so that the supply's 1 nH resonates near 1.1 GHz
* rather than with the devices' few femtofarads
XCIN1 VIN VSS cap_cmim w=57.7u l=57.7u
XCIN2 VIN VSS cap_cmim w=57.7u l=57.7u
XCIN3 VIN VSS cap_cmim w=57.7u l=57.7u
XCIN4 VIN VSS cap_cmim w=57.7u l=57.7u

* reference decoupling, 1 pF
XCREF VREF VSS cap_cmim w=25.8u l=25.8u

* units
* The phase-2 shifter takes its inputs and outputs swapped, so that it wakes
* with its switch on, matching the noc's phase 2 in reset.

* unit 0
XNOC0 S0 PRE VCTL VSS P1_0 P1B_0 P2_0 P2B_0 noc
XLS1_0 P1_0 P1B_0 VCTL VSS VTOP VOUT P1H_0 P1HB_0 ls_up
XLS2_0 P2B_0 P2_0 VCTL VSS VTOP VOUT P2HB_0 P2H_0 ls_up
XU0 VTOP VOUT VCTL VSS P1H_0 P2H_0 P1_0 P2_0 MODE13 sc_unit

* unit 1
XNOC1 S1 PRE VCTL VSS P1_1 P1B_1 P2_1 P2B_1 noc
XLS1_1 P1_1 P1B_1 VCTL VSS VTOP VOUT P1H_1 P1HB_1 ls_up
XLS2_1 P2B_1 P2_1 VCTL VSS VTOP VOUT P2HB_1 P2H_1 ls_up
XU1 VTOP VOUT VCTL VSS P1H_1 P2H_1 P1_1 P2_1 MODE13 sc_unit

* unit 2
XNOC2 S2 PRE VCTL VSS P1_2 P1B_2 P2_2 P2B_2 noc
XLS1_2 P1_2 P1B_2 VCTL VSS VTOP VOUT P1H_2 P1HB_2 ls_up
XLS2_2 P2B_2 P2_2 VCTL VSS VTOP VOUT P2HB_2 P2H_2 ls_up
XU2 VTOP VOUT VCTL VSS P1H_2 P2H_2 P1_2 P2_2 MODE13 sc_unit

* unit 3
XNOC3 S3 PRE VCTL VSS P1_3 P1B_3 P2_3 P2B_3 noc
XLS1_3 P1_3 P1B_3 VCTL VSS VTOP VOUT P1H_3 P1HB_3 ls_up
XLS2_3 P2B_3 P2_3 VCTL VSS VTOP VOUT P2HB_3 P2H_3 ls_up
XU3 VTOP VOUT VCTL VSS P1H_3 P2H_3 P1_3 P2_3 MODE13 sc_unit

* output capacitor, 64 x 7.8 pF = 500 pF
XCO0 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO1 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO2 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO3 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO4 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO5 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO6 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO7 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO8 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO9 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO10 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO11 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO12 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO13 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO14 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO15 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO16 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO17 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO18 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO19 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO20 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO21 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO22 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO23 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO24 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO25 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO26 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO27 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO28 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO29 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO30 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO31 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO32 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO33 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO34 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO35 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO36 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO37 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO38 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO39 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO40 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO41 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO42 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO43 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO44 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO45 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO46 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO47 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO48 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO49 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO50 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO51 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO52 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO53 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO54 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO55 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO56 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO57 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO58 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO59 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO60 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO61 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO62 VOUT VSS cap_cmim w=72.2u l=72.2u
XCO63 VOUT VSS cap_cmim w=72.2u l=72.2u
.ends whetcap
