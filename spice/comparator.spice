* StrongARM regulation comparator
* Not built yet (pending 'retrim'): the capacitive trim cancels an input voltage
* that scales with absolute temperature, so the code found at enable drifts when
* the part warms; the CAL switches must serve single comparisons between
* regulation strobes for a retrim during operation.

.subckt comparator INP INN VREF CAL CLK VCTL VSS T0 T1 T2 T3 T4 T5 DEC

* clock buffer
* first stage small so CLK sees about one standard-cell input
XMCK1N CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMCK1P CLKB CLK VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u
* Second stage drives the tail gate, the precharge switches of P, Q and the tail, and
* about 17 fF of drawn wiring. At 0.6/1.2 um CLKI lagged CLK by 0.63 ns at slow.
XMCK2N CLKI CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMCK2P CLKI CLKB VCTL VCTL sg13_lv_pmos w=4u l=0.13u
* Slow 0.5 um long stage for the output precharge switches. A sharp edge pushed their
* channel charge into OUTP and OUTN and lifted them to 1.35 V at fast with VCTL at 1.25 V.
XMCK3N CLKR CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMCK3P CLKR CLKB VCTL VCTL sg13_lv_pmos w=0.3u l=0.5u

* input switch enables
* minimum CAL inverter, it only drives two gate inputs
XMCALN CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCALP CALB CAL VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
* 1 um gates so each enable reaches two 3 um switch gates before the tail turns on
XMEI1 ENIB CLKB VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XMEI2 ENIB CALB VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XMEI3 ENIB CLKB NEI VSS sg13_lv_nmos w=1u l=0.13u
XMEI4 NEI CALB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEI5 ENI ENIB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEI6 ENI ENIB VCTL VCTL sg13_lv_pmos w=2u l=0.13u
XMER1 ENRB CLKB VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XMER2 ENRB CAL VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XMER3 ENRB CLKB NER VSS sg13_lv_nmos w=1u l=0.13u
XMER4 NER CAL VSS VSS sg13_lv_nmos w=1u l=0.13u
XMER5 ENR ENRB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMER6 ENR ENRB VCTL VCTL sg13_lv_pmos w=2u l=0.13u

* input switches
* The gates are sampled. Every switch opens while the precharged tail is still too high
* for the pair to conduct (about 70 ps ahead at fast), so the evaluation kick stays on
* the gate instead of on the 100 kohm divider tap.
* Each PMOS sits in its own n-well tied to the input side. Without body effect it passes
* 0.6 V from a 1.05 V VCTL at slow, which gives a 0.6 to 0.9 ns tracking constant.
* Equal NMOS and PMOS widths cancel their injected charge to within 0.3 mV of step on
* the 0.5 pF divider tap at every corner.
XMSPN INP ENI GP VSS sg13_lv_nmos w=3u l=0.13u
XMSPP INP ENIB GP INP sg13_lv_pmos w=3u l=0.13u
XMSNN INN ENI GN VSS sg13_lv_nmos w=3u l=0.13u
XMSNP INN ENIB GN INN sg13_lv_pmos w=3u l=0.13u
XMRPN VREF ENR GP VSS sg13_lv_nmos w=3u l=0.13u
XMRPP VREF ENRB GP VREF sg13_lv_pmos w=3u l=0.13u
XMRNN VREF ENR GN VSS sg13_lv_nmos w=3u l=0.13u
XMRNP VREF ENRB GN VREF sg13_lv_pmos w=3u l=0.13u
* hold capacitors
* the smallest cap_cmim (74 fF) keeps each floating gate from following the tail down
XCHP GP VSS cap_cmim w=7u l=7u
XCHN GN VSS cap_cmim w=7u l=7u

* input pair and tail
* 8/0.5 um gives about 2 mV of threshold mismatch a device
XM1 P GP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2
XM2 Q GN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2
* Long tail, widened from 0.6 um so the pair discharges the 35 fF of drawn wiring on P
* and Q in time at slow with VCTL at 0.92 V. A 5 um tail gained nothing at slow and
* raised the trim step at fast.
XMT TAIL CLKI VSS VSS sg13_lv_nmos w=4u l=0.6u
* Precharge the tail to VCTL so the pair is firmly off in reset and the gate charge is
* static by the sampling edge. A floating tail creeps up all through reset. Minimum size,
* it only has to charge the tail within the reset phase.
XMTP TAIL CLKI VCTL VCTL sg13_lv_pmos w=0.3u l=0.13u

* regenerative latch
* 0.18 um latch devices trade a little mismatch for speed, 2 um wide for the 13 to 15 fF
* of drawn wiring on OUTP and OUTN
XM3 OUTN OUTP P VSS sg13_lv_nmos w=2u l=0.18u
XM4 OUTP OUTN Q VSS sg13_lv_nmos w=2u l=0.18u
XM5 OUTN OUTP VCTL VCTL sg13_lv_pmos w=2u l=0.18u
XM6 OUTP OUTN VCTL VCTL sg13_lv_pmos w=2u l=0.18u

* precharge switches
* 0.5 um restores P and Q well within the 6.25 ns reset phase. The output switches are
* 1 um so they hold the high output while the other one is pulled up through the latch.
XMR1 P CLKI VCTL VCTL sg13_lv_pmos w=0.5u l=0.13u
XMR2 Q CLKI VCTL VCTL sg13_lv_pmos w=0.5u l=0.13u
XMR3 OUTN CLKR VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XMR4 OUTP CLKR VCTL VCTL sg13_lv_pmos w=1u l=0.13u

* trim line drivers
* Both arrays are driven by equal inverters, TB from T and TP from TB. With Q's lines on
* inverters and P's on the bus itself, the evaluation kick lifted only Q's lines and put
* 3 mV of offset on code 32 at fast. Bits 4 and 5 get wider drivers for their larger arrays.
XMI0N TB0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI0P TB0 T0 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMJ0N TP0 TB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMJ0P TP0 TB0 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMI1N TB1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P TB1 T1 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMJ1N TP1 TB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMJ1P TP1 TB1 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMI2N TB2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P TB2 T2 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMJ2N TP2 TB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMJ2P TP2 TB2 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMI3N TB3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI3P TB3 T3 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMJ3N TP3 TB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMJ3P TP3 TB3 VCTL VCTL sg13_lv_pmos w=0.6u l=0.13u
XMI4N TB4 T4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMI4P TB4 T4 VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u
XMJ4N TP4 TB4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMJ4P TP4 TB4 VCTL VCTL sg13_lv_pmos w=1.2u l=0.13u
XMI5N TB5 T5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMI5P TB5 T5 VCTL VCTL sg13_lv_pmos w=2.4u l=0.13u
XMJ5N TP5 TB5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMJ5P TP5 TB5 VCTL VCTL sg13_lv_pmos w=2.4u l=0.13u

* trim capacitors
* A MOS capacitor is inverted (about 0.26 fF a unit) while its source and drain sit at
* VSS and is off (about 0.025 fF) while they sit at VCTL. A set bit loads Q and unloads P,
* which lowers the threshold. Bit k is 2^k identical 0.15/0.35 um fingers so the weights
* track. The 0.35 um length sets the range at slow against the step at fast on the
* extracted layout, whose wiring on P and Q is about twice the array's own capacitance.
XCP0 TP0 P TP0 VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XCP1 TP1 P TP1 VSS sg13_lv_nmos w=0.3u l=0.35u ng=2
XCP2 TP2 P TP2 VSS sg13_lv_nmos w=0.6u l=0.35u ng=4
XCP3 TP3 P TP3 VSS sg13_lv_nmos w=1.2u l=0.35u ng=8
XCP4 TP4 P TP4 VSS sg13_lv_nmos w=2.4u l=0.35u ng=16
XCP5 TP5 P TP5 VSS sg13_lv_nmos w=4.8u l=0.35u ng=32
XCQ0 TB0 Q TB0 VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XCQ1 TB1 Q TB1 VSS sg13_lv_nmos w=0.3u l=0.35u ng=2
XCQ2 TB2 Q TB2 VSS sg13_lv_nmos w=0.6u l=0.35u ng=4
XCQ3 TB3 Q TB3 VSS sg13_lv_nmos w=1.2u l=0.35u ng=8
XCQ4 TB4 Q TB4 VSS sg13_lv_nmos w=2.4u l=0.35u ng=16
XCQ5 TB5 Q TB5 VSS sg13_lv_nmos w=4.8u l=0.35u ng=32
* One extra unit loads P while CAL is high and raises the threshold by half a step. The
* search keeps the largest code whose threshold is above zero, so it then ends within
* half a step of zero instead of within a whole step. Q carries an idle unit as balance.
XCPC CALB P CALB VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XCQC VCTL Q VCTL VSS sg13_lv_nmos w=0.15u l=0.35u ng=1

* output latch
* Inverters isolate the latch nodes, so the set-reset pair's state never loads them
* unevenly. A NAND pair loaded OUTP and OUTN directly and gave about 2 mV of hysteresis.
* 2.4 um pull-ups for a fast set into the drawn wiring, 0.15/0.3 um pull-downs for a slow
* release in reset.
XMB1N SET OUTN VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XMB1P SET OUTN VCTL VCTL sg13_lv_pmos w=2.4u l=0.13u
XMB2N CLR OUTP VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XMB2P CLR OUTP VCTL VCTL sg13_lv_pmos w=2.4u l=0.13u
* Ratioed set-reset latch without stacked devices. A series stack left a floating node
* that coupling lifted to 1.37 V at fast with VCTL at 1.25 V.
* Cross-coupled pair with 1 um pull-ups and 1.6 um set and clear devices. The pull-up
* carries DEC's falling edge, and 0.3/0.2 um ones added 0.4 ns at slow.
XML1 DECI DECBI VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XML2 DECI DECBI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XML3 DECBI DECI VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XML4 DECBI DECI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMLS DECBI SET VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XMLC DECI CLR VSS VSS sg13_lv_nmos w=1.6u l=0.13u
* output driver for 10 fF, a standard-cell input and the wire to the logic
XMDN DEC DECBI VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMDP DEC DECBI VCTL VCTL sg13_lv_pmos w=2.4u l=0.13u

.ends comparator
