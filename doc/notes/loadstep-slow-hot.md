# Load step at slow transistors and 105 C

`loadstep` at ss, 2.1 V, 105 C with the slow corner's passives (`make loadstep-slow-hot`,
row `undershoot_slow_hot` of long/whetcap_long.toml) gave 68.1 mV against 60 mV at
commit 6e333b7 (doc/records/loadstep_slow_hot.md). At tt, slow and fast the same deck
gives 17 to 24 mV.

## Cause

The limiter holds VTOP - VOUT at VLIM. With the reservoir from VTOP to VSS, VTOP stands
still while VOUT moves, so a fall of VOUT reads to the limiter as VTOP - VOUT too high,
and it throttles its pass just as every unit starts to fire. In a copy of the deck with
the limiter's nodes written, the pass gate G rose from 1.561 to 1.648 V in the first
50 ns after the step and the VIN current fell from 0.104 to 0.066 mA, while VTOP sagged
from 2.018 to 1.870 V over 200 ns. The current reached 0.51 mA only 200 ns after the
step, once the sag detector had pulled the integrator down, and the output kept falling
for 311 ns. At ss, 105 C and 2.1 V the pass has the least gate drive and about 80 mV
from VIN to VTOP, so its recovery is slowest there. With the reservoir across VTOP and
VOUT, VTOP followed VOUT down and the limiter saw no such error.

## Where it stands

Not mended. The circuit is that of commit f2d1028, and the row stays pending with
68.1 mV. A 75 ns low-pass under the limiter's VOUT shift (commit f4ba56c) held the step
to 48.4 mV, but it delays VTOP's target while VOUT rises at the start: in a copy of
`regulate_long` at ss, 2.1 V, 105 C (1 mA sink from an EN edge, run to 2.2 us) the
output was at 0.867 V 2.0 us after enable and had not reached the band by 2.2 us
(highest 0.881 V), where the circuit of commit f2d1028 in the same deck is in band, as
a 100 ns mean, from 1.463 us. The start at 1 mA is a specification row at every corner
like the undershoot, so the earlier circuit was put back (commit 87fae5d).

## Attempts

Hand copies of the CI `loadstep` deck at ss, 2.1 V, 105 C (schematic, comparator
extracted, chgtol 1e-15, the limiter's nodes written), one change each to the circuit of
commit 6e333b7. A second deck, a copy of `regulate_long` at the same corner, starts from
an EN edge with a 0.1 mA sink and steps it to 1 mA at 2.0 us; its undershoot is taken
below the minimum of the 0.5 us before the step.

| change | `loadstep` | step from an EN edge | other effects |
|---|---|---|---|
| none | 68.1 mV | 69.7 mV | |
| shift's square XCFS from VS to VSS, 1 pF (300 ns) | 38.9 mV | no start: VOUT 0.10 V at 1.5 us | `limiter_crossover` at fast 1.97 MHz, below 2 MHz |
| the same, 3.3 pF (1 us) | 42.8 mV | no start | |
| the same, 0.33 pF (100 ns) | 47.9 mV | not run | |
| half of the reservoir squares from VTOP to VOUT | 66.7 mV | 78.4 mV | |
| VOUTF low-pass, 300 ns | 36.7 mV | VOUT 0.69 V at 1.5 us, not yet up | |
| VOUTF low-pass, 150 ns | 41.6 mV | 42.2 mV | VOUT reached 0.87 V 0.5 us later than with commit 6e333b7 |
| VOUTF low-pass, 100 ns | 46.6 mV | 52.8 mV | |
| VOUTF low-pass, 75 ns (commit f4ba56c, backed out) | 48.4 mV | 49.8 mV | in band 0.25 us later at ff, 2.3 V, -40 C; not in band by 2.2 us at ss, 2.1 V, 105 C with 1 mA |
| VOUTF low-pass, 50 ns | 52.2 mV | 47.1 mV | |
| 150 ns low-pass with a follower that pulls VOUTF up to VOUT | 23.6 mV | stopped unfinished | VLIM 37 mV higher at ss, 105 C |
| the same, follower 4 um and 1 uA bias | 25.1 mV | stopped unfinished | VLIM 72 mV higher at ss, 105 C; in band 0.12 us later at ff, 2.3 V, -40 C |
| the same with 300 ns | 19.7 mV | stopped unfinished | VLIM 58 mV higher at ss, 105 C; in band 0.19 us later at ff, 2.3 V, -40 C |

Each row is one run of the copied deck; none of these is in the circuit.

The shift's square on VS itself delays the shift's 0.15 V at enable by its own time
constant, so the amplifier saw VTOP - VOUT too high from enable and the converter did
not start. On VOUTF only XRF's 30 mV waits for the low-pass. Any low-pass delays VTOP's
target while VOUT rises: when the precharge lifts VOUT by 0.2 to 0.4 V, VTOP is refilled
to the lagging target, the packets shrink (their charge goes with VTOP - 2 VOUT) and the
rise slows; at ss, 105 C the converter at 1 mA has little to spare, and the start
missed 2 us. The follower let VOUTF follow a rise at once and gave the smallest
undershoot, but its idle current in XRF sets an offset that goes with the subthreshold
slope, so VLIM rose by 37 to 72 mV at 105 C; it was not kept. The half-split reservoir
lets VTOP follow VOUT by half, but the limiter still waits for VTOP to sag by more than
VOUT falls.

With the 75 ns low-pass, a copy of `regulate_long` at ff, 2.3 V, -40 C run to 1.5 us
gave VTOP - VOUT at most 1.170 V after 0.5 us (1.236 V for commit f2d1028) and a stress figure of
1.264 V (1.271 V for commit f2d1028, at a phase-2 switch; with the low-pass at a logic cell
before READY); the
output was in band, as a 100 ns mean, from 1.406 us (1.160 us).

The limiter's own benches with the 75 ns low-pass (`signoff sim`, schematic) moved the
other way, since their VOUT rises with demand through the bench's 10 ohm and falls on release, which the
low-pass follows late: at fast the release peak went from 1.264 to 1.282 V, the sag
from 0.313 to 0.336 V and the train sag from 53.0 to 57.5 mV; `limiter_ac` kept 2.04 MHz
and 45.5 deg at fast. In the converter a demand step comes with VOUT falling.

A mend that keeps the start needs a low-pass that follows a rise of VOUT at once and a
fall slowly, without an idle current that moves VLIM; the follower above is the nearest
tried, and it was not run for the start at ss, 105 C.
