# Wiring of the first drawn comparator

The first drawing ran every net to trunks at both edges of the block. Extracted (`signoff
extract signoff/comparator.toml`), P and Q carried 187 fF each against the 3 fF that the
schematic had estimated, OUTP and OUTN differed by 39 fF, and `comp_trim` at slow found
the threshold 75 mV off with the trim out of range.

The drawing was reworked in three steps, each checked with a copy of the `comp_trim`
deck on the extracted netlist.

| change | P, Q (fF) | slow: offset, range (mV), decision (ns) |
|---|---|---|
| trunks near their drops, tracks packed | 34, 35 | 24, +7.6 and -7.4, 5.8 |
| rows reordered so GP, GN, P and Q stay in the top rows | 34, 35 | 0.3, +7.5 and -6.7, 5.6 |
| supply contacts onto the tap strips, 1 um trunk pitch | 27, 27 | |

In the second drawing GN crossed OUTP with 2.9 fF, which put 24 mV of offset on the
comparator. The remaining wiring is still about twice the trim array's own capacitance,
so the sizes were raised for it: tail 4 um, latch 2 um, clock buffer 2/4 um, SET and CLR
pull-ups 2.4 um, set-reset latch doubled, trim length 0.35 um.

`signoff sim signoff/whetcap.toml comp_trim` on the extracted netlist (commit 370dbcd)
then gave:

| corner | decision (ns) | range up, down (mV) | largest step (mV) |
|---|---|---|---|
| tt | 2.19 (a copy of the deck) | +40.5, -37.8 | 1.65 |
| slow | 3.46 | +22.5, -21.0 | 0.9 |
| fast | 1.70 | +58.5, -55.5 | 2.4 |

The decision time at slow and the step at fast still miss. The ratio of the fast range
to the slow one grew from 2.3 on the schematic to about 2.5 with the fixed wiring, so a
trim length that meets the range at slow is too coarse at fast. A tail of 5 um gained
nothing at slow and raised the fast step. A compact hand-drawn core, with P and Q
wired within the trim arrays, is the way to close both.
