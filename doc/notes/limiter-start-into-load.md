# Limiter start into a loaded output

`startup` gave no figure at any corner: at slow VTOP stayed at 0 V from enable to the end of the run, while VCTL rose, READY rose at 0.56 us and the units toggled, so VOUT never left 0 V.

A limiter-only deck (bias, vctl and limiter, 500 pF on VOUT, EN at 0.5 us) showed the cause. With 900 ohm from VOUT to ground VTOP stayed below 20 mV at tt and slow. The sense string carried a fixed current from VTOP to a sink at ground, so its tap XS sat VLIM below VTOP only while that was above ground. With VTOP and VOUT both near 0 V the sink saturated, XS rested on ground beside VOUT, and the error amplifier saw no error.

## Fix

Every amplifier now compares a string node with a node VS that sits 0.15 V above VOUT. VS is made by 0.5 uA from the limiter's VREF current through 300 kohm of rppd to VOUT, so the shift follows VREF and the resistor ratio like VLIM itself. The string ends at XS with its sink, and VLIM is the string drop plus the shift.

| node | level at balance | used by |
|---|---|---|
| XS | VTOP - 0.97 V = VOUT + 0.15 V | error amplifier, clamp driver |
| XUP | XS + 40 mV | sag detector |
| VS | VOUT + 0.15 V | error amplifier, sag detector |
| VS40 | VS + 40 mV | clamp driver |

At VTOP = VOUT = 0 the sink still rests XS on ground, but VS is 0.15 V higher, so the amplifier sees the full error and turns the pass on. The shift pushes 0.5 uA into VOUT at zero demand (`limiter_ac` gives 581 nA into VOUT at tt, shift included), which is a quarter of the divider current.

The bench `limiter_start` starts the limiter from VTOP = VOUT = 0 with 500 pF and 900 ohm, then with 500 pF and a 1 mA current sink, and gives the later of the two times from EN until VTOP - VOUT stays within 2 % of its value at 2.5 to 3 us.

| corner | t_start_us | vlim_peak_start_v | limit |
|---|---|---|---|
| tt | 0.399 | 1.091 | at most 0.5 us |
| slow | 0.451 | 1.078 | |
| fast | 0.824 | 1.148 | |

These are the figures of `signoff sim signoff/whetcap.toml limiter_start` at each corner on the schematic. Three further changes were needed on the way (limiter-sink-compliance, limiter-soft-start-overshoot).

## Open at the fast corner

At the fast corner VTOP - VOUT rises past VLIM at the end of the ramp and rests at the clamp threshold, 40 mV above VLIM, for about 300 ns before the clamp driver pulls it into the band. The 2 % band is narrower than the 40 mV between VLIM and the clamp threshold, so the start time at fast depends on how fast the clamp driver pulls a small excess down. With the clamp driver at its former tail (limiter-quiescent-current) the start at fast took 0.687 us. A sag detector that pulls the pass gate through a 2/4 um NMOS instead of pulling the integrator (limiter-only start deck at fast) gave 0.557 us and 0.619 us, still above the row, and raised the 0 to 3 mA sag at tt from 0.25 V to 0.34 V (`limiter_tran` deck run outside signoff), so it was not kept.

The start at fast was not changed in the third revision. `signoff sim signoff/whetcap.toml limiter_start --corner fast` gave 0.824 us again, with the settled VTOP - VOUT at 1.029 V (900 ohm) and 1.073 V (1 mA), below the 1.12 to 1.15 V window of VLIM.

## With the reservoir on VSS

Commit 57d592a moved the reservoir from VOUT to VSS (note ripple-limit-cycle, attempt
6). In this bench the output then gets charge only through the clamp, since there are no
switched-capacitor units to lift it, and VOUT stays within a few millivolts of 0 V under
either load. `signoff sim signoff/whetcap.toml limiter_start` at that commit, schematic:

| corner | 900 ohm: settled, time | 1 mA sink: settled, time | row figure |
|---|---|---|---|
| tt | 0.945 V, 2.11 us | 0.957 V, 2.14 us | 2.14 us |
| slow | 1.048 V, 1.43 us | 1.047 V, 1.43 us | 1.43 us |
| fast | 1.076 V, 0.86 us | 0.352 V, no start | 1000 us (the bench's mark for no start) |

The shipped circuit before it gave 0.40 to 0.83 us, so the row's miss grows. A copy of
the deck at tt with 900 ohm, run alone with its nodes written, shows no start at all in
the sense that the row means: VTOP rose to 0.81 V by 1.0 us and then crept to 0.98 V at
3 us with almost no current from VIN, while VOUT sat at 1 to 60 mV. The "settled" value
of the bench is the mean of 2.5 to 3 us, not VLIM. The string's tap XS rested at 70 to
100 mV, under the shifted node VS (150 mV), so the error amplifier saw the full error,
yet the pass stayed nearly off. Its inner nodes show why:
the pass stays off (G at 2.2 V) while PRE is high, until 0.6 us, and VTOP rests at 0.20
V. When PRE falls, about 0.7 us, the clamp's gate CG reaches 1.0 V for a moment: VTOP
falls to 0.10 V into VOUT, and the clamp's lift on the integrator (XM2J, about 20 uA
into OZ) winds OZ up to 1.9 V. After that the amplifier's 1 uA tail pulls OZ down by
only about 0.3 V a microsecond (1.84 V at 1.0 us, 1.25 V at 2.9 us), so O stays near 1.0
V, G near 1.65 V and the pass nearly off. With the reservoir on VOUT the circuit started
in 0.40 us at tt; its inner nodes were not written, so whether the same pulse came there
is not known. A mend would keep the clamp and its lift off until the string's nodes are
valid after PRE falls; it is not made yet. In the whole converter the units' precharge
lifts VOUT, and the converter benches start into their 1 mA sink (the CI run of commit
690e3f0 gives their start-up figures). The architecture asks for a limiter that starts
from VTOP = VOUT = 0 into either load by itself, so the row stays pending with these
figures, and the limiter needs its start from a held-down VOUT mended.