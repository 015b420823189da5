* whetcap top-rail limiter

.subckt limiter VIN VOUT VTOP VREF EN IB VSS
XCORE VIN VOUT VTOP VREF EN IB VSS VTOP limiter_core
.ends limiter

* the core takes the sensed VTOP on a port of its own (VTS), so that a
* testbench can open the whole loop there
.subckt limiter_core VIN VOUT VTOP VREF EN IB VSS VTS

* enable level shift, Q and QB are high while EN is low
XMQU Q EN VIN VIN sg13_hv_pmos w=0.3u l=20u
XMQ Q EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPI P Q VIN VIN sg13_hv_pmos w=1u l=0.5u
XMNI P Q VSS VSS sg13_hv_nmos w=1u l=0.5u
XMQBP QB P VIN VIN sg13_hv_pmos w=2u l=0.5u
XMQBN QB P VSS VSS sg13_hv_nmos w=1u l=0.5u

* soft start ramp, SS passes VREF about 60 ns after IB is up, so that a start
* into a loaded output settles within 0.5 us of enable
XMSS SS IB VIN VIN sg13_hv_pmos w=1.5u l=1u
XCSS SS VSS cap_cmim w=10u l=10u
XMSSR SS QB VSS VSS sg13_hv_nmos w=1u l=0.5u
* the ramp reaches the amplifier through a 100 ns low-pass, so the pass
* current falls smoothly at its end and the loop can follow
XRSS SS SSF VSS rppd w=0.5u l=640u
XCSF SSF VSS cap_cmim w=14u l=14u

* VREF to current, the lower of VREF and SS wins
XM0T T0 IB VIN VIN sg13_hv_pmos w=1u l=2u
* fifteen times the tail while PRE is high, so O0 and the string current are
* up within the first 100 ns; the boost ends before the ramp does, since the
* offset step at its end (30 mV of S at the fast corner) otherwise came after
* the ramp and moved VLIM while the start settled
XM0BT BT0 IB VIN VIN sg13_hv_pmos w=15u l=2u
XM0BS T0 PREB BT0 VIN sg13_hv_pmos w=2u l=0.5u
XM0A D0 VREF T0 T0 sg13_hv_pmos w=4u l=1u
XM0S D0 SSF T0 T0 sg13_hv_pmos w=4u l=1u
XM0B O0 S T0 T0 sg13_hv_pmos w=4u l=1u
XM0C D0 D0 VSS VSS sg13_hv_nmos w=2u l=2u
XM0D O0 D0 VSS VSS sg13_hv_nmos w=2u l=2u
XC0 O0 VSS cap_cmim w=7u l=7u
XM0OFF O0 QB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMVI DV O0 S S sg13_hv_nmos w=8u l=1u
* 1.2 Mohm, 0.5 uA at VREF
XR1 S VSS VSS rppd w=0.5u l=2308u

* reference current to the 1:4 string sink and to the 0.5 uA source of the
* VOUT shift
* the sink sits at XS = VOUT + 0.15 V, about 0.15 V while VOUT is held at
* ground; it is wide for a low saturation voltage and 4 um long, since at 2 um
* its current fell 8 % from VOUT = 0.9 V to 0 and VLIM followed the output;
* longer delays the string current at enable
XMPD DV DV VIN VIN sg13_hv_pmos w=1u l=2u
XMPM ND DV VIN VIN sg13_hv_pmos w=1u l=2u
XMND ND ND VSS VSS sg13_hv_nmos w=4u l=4u
XMNS XS ND VSS VSS sg13_hv_nmos w=16u l=4u
XMPS VS40 DV VIN VIN sg13_hv_pmos w=1u l=2u

* sense string at 2 uA from VTOP to XS and shift at 0.5 uA from VOUT to VS:
* VLIM = (4 x 910 + 578)/2308 VREF = 1.83 VREF (1.10 V), short of the plan's
* 23/12 VREF, with XUP 40 mV above XS for the sag detector and VS40 40 mV
* above VS for the clamp
* XR2 872 um sets VLIM 1.10 V, so that the release at the end of the start-up
* ramp holds VTOP - VOUT to 1.24 V and a phase-2 switch to 1.27 V at ff, 2.3 V,
* -40 C
* every amplifier compares a string node with one 0.15 V above VOUT, so the
* error stays valid from VTOP = VOUT = 0, where a string to ground alone
* rested on ground beside VOUT and the loop saw no error
* the string sits over a well tied to VTOP and the shift over one tied to
* VOUT, so their own capacitance makes XS and VS follow instead of lagging
XR2 VTS XUP VTS rppd w=0.5u l=872u
XRUP XUP XS VTS rppd w=0.5u l=38u
XCFF VTS XS cap_cmim w=7u l=7u
XRS VS VOUT VOUT rppd w=0.5u l=578u
XR40 VS40 VS VOUT rppd w=0.5u l=154u
XCFS VS VOUT cap_cmim w=7u l=7u
XCF40 VS40 VOUT cap_cmim w=7u l=7u

* error amplifier, mirrored output so that O reaches VIN and the pass can be
* shut at the fast corner
* 1 uA tail sets the crossover, 2 MHz at 0.1 mA
XM1T T1 IB VIN VIN sg13_hv_pmos w=2u l=1u
XM1A D1 XS T1 T1 sg13_hv_pmos w=8u l=1u
XM1B E1 VS T1 T1 sg13_hv_pmos w=8u l=1u
* mirrors at l = 1 um, since their poles at 2 um cost 20 deg at 10 MHz
XM1C D1 D1 VSS VSS sg13_hv_nmos w=2u l=1u
XM1D E1 E1 VSS VSS sg13_hv_nmos w=2u l=1u
XM1E O D1 VSS VSS sg13_hv_nmos w=4u l=1u
XM1F F1 E1 VSS VSS sg13_hv_nmos w=4u l=1u
XM1G F1 F1 VIN VIN sg13_hv_pmos w=4u l=1u
XM1H O F1 VIN VIN sg13_hv_pmos w=4u l=1u
* adaptive tail (class AB): the unbalance of the pair is added to the tail
* with a gain of 0.8, so the output current reaches about five times the
* quiescent tail on a large error
* the copies compare half of one branch with 0.625 of the other, so only
* the standing current flows at balance and the pair keeps its gain
* a standing current of 0.1 to 0.3 uA keeps BA and BB one threshold below
* VIN, otherwise the boost starts 70 ns late
XMAA BA D1 VSS VSS sg13_hv_nmos w=1u l=1u
XMAB BA F1 VIN VIN sg13_hv_pmos w=1.25u l=1u
XMAS BA ND VSS VSS sg13_hv_nmos w=1u l=4u
XMAD BA BA VIN VIN sg13_hv_pmos w=1u l=1u
XMAT T1 BA VIN VIN sg13_hv_pmos w=1.6u l=1u
XMBA BP D1 VSS VSS sg13_hv_nmos w=1u l=1u
XMBP BP BP VIN VIN sg13_hv_pmos w=2u l=2u
XMBB BB BP VIN VIN sg13_hv_pmos w=2.5u l=2u
XMBE BB E1 VSS VSS sg13_hv_nmos w=1u l=1u
XMBS BB ND VSS VSS sg13_hv_nmos w=2u l=4u
XMBD BB BB VIN VIN sg13_hv_pmos w=1u l=1u
XMBT T1 BB VIN VIN sg13_hv_pmos w=1.6u l=1u

* PI network: 225 kohm and 11 pF put the zero below the 100 kHz crossover
* at zero demand
* 435 um holds the crossover at 0.1 mA and fast at 2.04 MHz with 46.2 deg;
* 445 um would leave 45.3 deg
XRZ O OZ VSS rppd w=0.5u l=435u
XCC1 OZ VSS cap_cmim w=75u l=50u
XCC2 OZ VSS cap_cmim w=75u l=50u
* during the soft start the tail is five times larger and XRZ is shunted by
* a tenth, which lets the integrator slew five times faster
XM1TB T1B IB VIN VIN sg13_hv_pmos w=9u l=1u
XM1TS T1 PREB T1B VIN sg13_hv_pmos w=2u l=0.45u
XRZB O OZB VSS rppd w=0.5u l=47u
XMZS OZB PRE OZ VSS sg13_hv_nmos w=2u l=0.45u
XMPRI PREB PRE VIN VIN sg13_hv_pmos w=1u l=0.5u
XMPRN PREB PRE VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOOFF O P VIN VIN sg13_hv_pmos w=1u l=0.5u
XMOZOFF OZ P VIN VIN sg13_hv_pmos w=4u l=0.45u

* gate driver: follower with a fixed bias and a 1/67 diode of the pass
* the 3 uA bias keeps the gate pole above 7 MHz at 0.1 mA, and the diode
* keeps it ahead of the crossover at 1.5 mA (a 1/100 diode left 47 deg)
* the follower is 12 um wide so that G still reaches 1.05 V with 45 uA in
* the diode (3 mA at the slow corner); wider raises the loop gain at 1.5 mA
XMF VSS O G G sg13_hv_pmos w=12u l=0.45u ng=2
XMFB G IB VIN VIN sg13_hv_pmos w=6u l=1u
XMD G G VIN VIN sg13_hv_pmos w=12u l=0.45u
XMGOFF G P VIN VIN sg13_hv_pmos w=2u l=0.45u
XCWG G VSS cparasitic c=50f

* pass device, sized for 1.5 mA at the slow corner with the gate near 1 V
XMP VTOP G VIN VIN sg13_hv_pmos w=800u l=0.45u ng=80

* clamp driver, mirrored output to reach VOUT + 1 V, tail grows with the
* pass current so that it is fast right after a heavy load
* the idle tail is 0.25 uA: at 1 uA the driver with its mirrors and CG idle
* follower took 4.6 of the limiter's 19 uA and did not lower the release peak
XM2T T2 IB VIN VIN sg13_hv_pmos w=1u l=2u
XM2S T2 G VIN VIN sg13_hv_pmos w=4u l=0.45u
XM2A D2 XS T2 T2 sg13_hv_pmos w=4u l=1u
XM2B E2 VS40 T2 T2 sg13_hv_pmos w=4u l=1u
XM2C D2 D2 VSS VSS sg13_hv_nmos w=2u l=2u
XM2D E2 E2 VSS VSS sg13_hv_nmos w=2u l=2u
* keep the sink at four times its diode: at twice, CG idles in conduction
* at the fast corner and the clamp carries mA at zero demand
XM2E CG D2 VSS VSS sg13_hv_nmos w=8u l=2u
XM2F F2 E2 VSS VSS sg13_hv_nmos w=4u l=2u
XM2G F2 F2 VIN VIN sg13_hv_pmos w=4u l=2u
XM2H CG F2 VIN VIN sg13_hv_pmos w=8u l=2u
XM2OFF CG QB VSS VSS sg13_hv_nmos w=1u l=0.5u
* hold the clamp off until the string carries current, since the string
* nodes float above VOUT at enable and the clamp then fights the pass
XM2PRE CG PRE VSS VSS sg13_hv_nmos w=1u l=0.5u

* clamp gate idle level
* CG idles within 0.3 V above VOUT instead of one threshold below it, which
* shortens the swing before the clamp conducts. NK is two unit clamp diodes
* on VOUT at 70 nA and the follower XM2K is nine times weaker and carries
* about 0.4 uA, so the clamp stays off at zero demand. The idle sink comes
* from VIN, so VOUT sees only the 70 nA of NK besides the 0.5 uA shift.
XMKB NK IB VIN VIN sg13_hv_pmos w=0.5u l=4u
XMK1 NK NK NK1 NK1 sg13_hv_nmos w=1u l=0.45u
XMK2 NK1 NK1 VOUT VOUT sg13_hv_nmos w=1u l=0.45u
XMKOFF NK QB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMKPRE NK PRE VSS VSS sg13_hv_nmos w=1u l=0.5u
XM2K VIN NK CG CG sg13_hv_nmos w=0.5u l=2u
* while the clamp conducts, OZ is lifted by about 20 uA, so the integrator
* follows a release instead of leaving the clamp to carry the pass current
XM2NI CGB CG VOUT VOUT sg13_hv_nmos w=1u l=0.5u
XM2PI CGB IB VIN VIN sg13_hv_pmos w=0.5u l=2u
XM2J OZ CGB VIN VIN sg13_hv_pmos w=2u l=1u

* sag detector: while VTOP - VOUT is 40 mV or more below VLIM it pulls OZ
* down, which carries the soft start and large demand steps
XM3T T3 IB VIN VIN sg13_hv_pmos w=1u l=4u
XM3S T3 G VIN VIN sg13_hv_pmos w=1u l=0.45u
XM3A O3 XUP T3 T3 sg13_hv_pmos w=4u l=1u
XM3B D3 VS T3 T3 sg13_hv_pmos w=4u l=1u
XM3C D3 D3 VSS VSS sg13_hv_nmos w=2u l=2u
XM3D O3 D3 VSS VSS sg13_hv_nmos w=2u l=2u
XM3E OZ O3 VSS VSS sg13_hv_nmos w=1u l=1u
XM3OFF O3 QB VSS VSS sg13_hv_nmos w=1u l=0.5u
* the sag detector waits for the end of the ramp (SS past about 1.1 V), since
* it wound OZ down while VTOP followed the ramp and the start overshot to 1.26 V
XM3PRE O3 RAMP VSS VSS sg13_hv_nmos w=1u l=0.5u
* ramp flag, an inverter skewed high by its weak NMOS
XMRP RAMP SS VIN VIN sg13_hv_pmos w=4u l=0.45u
XMRN RAMP SS VSS VSS sg13_hv_nmos w=0.5u l=4u

* start of the integrator: OZ is parked at VIN while disabled and pulled down
* during the soft start, never below a three-diode replica of pass diode,
* follower and pull-down, so the pass starts near its zero-demand current
XMPA PRA Q VIN VIN sg13_hv_pmos w=1u l=0.5u
* PRE ends when SS passes about 0.7 V, before S has finished its ramp, so
* the loop itself follows the end of the ramp
XMPB PRE SS PRA VIN sg13_hv_pmos w=0.5u l=2u
XMPC PRE SS VSS VSS sg13_hv_nmos w=2u l=0.5u
XMPQ PRE Q VSS VSS sg13_hv_nmos w=1u l=0.5u
XMR1 R1 R1 VIN VIN sg13_hv_pmos w=2u l=0.45u
XMR2 R2 R2 R1 R1 sg13_hv_pmos w=2u l=0.45u
XMR3 RG RG R2 R2 sg13_hv_pmos w=2u l=0.45u
XMRB NRB IB VIN VIN sg13_hv_pmos w=2u l=1u
XMRBD NRB NRB NRS VSS sg13_hv_nmos w=2u l=4u
XMRS RG NRB NRS VSS sg13_hv_nmos w=2u l=4u
XMRW NRS PRE VSS VSS sg13_hv_nmos w=2u l=0.45u
XMPF PFD RG OZ VIN sg13_hv_pmos w=8u l=0.45u
XMPW PFD PRE VSS VSS sg13_hv_nmos w=2u l=0.45u

* sink clamp from VTOP to VOUT
XMC VTOP CG VOUT VOUT sg13_hv_nmos w=100u l=0.45u ng=10

* disable path, VTOP emptied to VSS while EN is low
* The reservoir sits on VSS, so a strong tie to VOUT would dump its 0.34 nC into the
* output. XMDD pulls VTOP down until its gate drive matches the replica XMDR,
* which stands on VOUT with a few uA, so the pull fades as VTOP reaches VOUT.
XMDR VG VG VOUT VOUT sg13_hv_pmos w=200u l=0.45u ng=20
* 400 um of rppd sets the replica's few uA from VOUT less its diode drop
XRDR VG VGS VSS rppd w=0.5u l=400u
* on only while EN is low, so the replica draws nothing while enabled
XMDRS VGS QB VSS VSS sg13_hv_nmos w=1u l=0.5u
* matched to the replica; about 1 mA at the first instant
XMDD DD VG VTOP VTOP sg13_hv_pmos w=200u l=0.45u ng=20
* 40 um so that it drops little at the pull's 1 mA; on only while EN is low
XMDDS DD QB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
* weak tie, W/L 0.03: holds VTOP at VOUT once the pull has faded, so that VTOP has a
* DC path while EN is low (without it the operating point of startup_zero_load at
* slow did not converge); far weaker than the pull, so the reservoir's charge still
* goes to VSS
XMTIEW VTOP QB VOUT VOUT sg13_hv_nmos w=0.3u l=10u

* reservoir, 36 x 8.4 pF from VTOP to VSS, so that a phase-1 packet reaches VOUT
* at once and not only as the limiter refills VTOP
XCT1 VTOP VSS cap_cmim w=75u l=75u
XCT2 VTOP VSS cap_cmim w=75u l=75u
XCT3 VTOP VSS cap_cmim w=75u l=75u
XCT4 VTOP VSS cap_cmim w=75u l=75u
XCT5 VTOP VSS cap_cmim w=75u l=75u
XCT6 VTOP VSS cap_cmim w=75u l=75u
XCT7 VTOP VSS cap_cmim w=75u l=75u
XCT8 VTOP VSS cap_cmim w=75u l=75u
XCT9 VTOP VSS cap_cmim w=75u l=75u
XCT10 VTOP VSS cap_cmim w=75u l=75u
XCT11 VTOP VSS cap_cmim w=75u l=75u
XCT12 VTOP VSS cap_cmim w=75u l=75u
XCT13 VTOP VSS cap_cmim w=75u l=75u
XCT14 VTOP VSS cap_cmim w=75u l=75u
XCT15 VTOP VSS cap_cmim w=75u l=75u
XCT16 VTOP VSS cap_cmim w=75u l=75u
XCT17 VTOP VSS cap_cmim w=75u l=75u
XCT18 VTOP VSS cap_cmim w=75u l=75u
XCT19 VTOP VSS cap_cmim w=75u l=75u
XCT20 VTOP VSS cap_cmim w=75u l=75u
XCT21 VTOP VSS cap_cmim w=75u l=75u
XCT22 VTOP VSS cap_cmim w=75u l=75u
XCT23 VTOP VSS cap_cmim w=75u l=75u
XCT24 VTOP VSS cap_cmim w=75u l=75u
XCT25 VTOP VSS cap_cmim w=75u l=75u
XCT26 VTOP VSS cap_cmim w=75u l=75u
XCT27 VTOP VSS cap_cmim w=75u l=75u
XCT28 VTOP VSS cap_cmim w=75u l=75u
XCT29 VTOP VSS cap_cmim w=75u l=75u
XCT30 VTOP VSS cap_cmim w=75u l=75u
XCT31 VTOP VSS cap_cmim w=75u l=75u
XCT32 VTOP VSS cap_cmim w=75u l=75u
XCT33 VTOP VSS cap_cmim w=75u l=75u
XCT34 VTOP VSS cap_cmim w=75u l=75u
XCT35 VTOP VSS cap_cmim w=75u l=75u
XCT36 VTOP VSS cap_cmim w=75u l=75u
.ends limiter_core
