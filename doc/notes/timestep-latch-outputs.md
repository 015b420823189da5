# Time-step collapse at a resolving StrongARM

`regulate` at slow stopped at 504.25 ns with "timestep too small, trouble with node
vin_l" and a last step of 2.5e-22 s (`signoff sim`, schematic, commit bfee537). A copy
of that deck with every node saved stopped at the same instant. The last accepted
points were all 200 ps apart, the bench's largest step, while the comparator resolved
from 0.28 mV of gate difference: OUTP fell 113 mV and OUTN 58 mV in the last step, and
their difference tripled from one step to the next. The first rejected step then
failed to converge, and every retry, cut by eight each time, failed too until the step
was below the minimum. The node named is only where the last Newton error was largest.
Evaluations from smaller gate differences had passed before (the calibration cycles at
0.01 to 0.04 mV, about 75 points a cycle), so the collapse depends on where a step falls
in the regeneration, not on the balance alone.

OUTP and OUTN carried only device charge. The step control did not follow their
regeneration, which runs with a time constant of about 180 ps at slow, so the solver
stepped across it. The same deck passed 700 ns with the largest step cut to 50 ps, at
18 CPU-minutes a simulated microsecond.

The comparator now has estimated wire loads of 2 fF on OUTP and OUTN, as its other
inner nodes had. With them the same deck passed 1.5 us at slow at reltol 1e-4, and
the slow and typical decks passed 1.5 us at the default reltol (15,500 and 15,700 time
points, 9 and 8 CPU-minutes a microsecond, runs in /tmp outside CI). The converter
benches therefore run at the default reltol again; only `comp_cal` keeps 1e-4 for its
2 mV row. Once the comparator is drawn, the extracted netlist carries its wiring
capacitance on every net.

The wire loads were not enough once the control supply came down to 0.95 V. `startup` at
tt stopped at 522 ns and `startup_zero_load` at tt at 378 ns, both with "timestep too
small", with 70 to 150 ps steps while the inner latch nodes of the logic's flip-flops
switched (signoff sim, schematic). Those nodes are inside the kit's cells and carry
device charge only. A truncation error tolerance of trtol = 1 instead of 7 let the same
zero-load deck pass 1.2 us at 8.6 CPU-minutes a simulated microsecond, where trtol = 3
still stopped at 555 ns, so trtol = 1 is set for every run in signoff/parts/cells.toml.
`regulate` at slow with the schematic comparator still stopped at 2.28 us as the latch
resolved across 200 ps steps; the drawn comparator's extracted netlist carries wiring
capacitance on all its nets.

## The logic's cells extracted, and trtol back to its default

trtol = 1 doubled the cost of every converter bench, and the first CI run with the
drawn comparator did not finish within 120 minutes. The logic's cells are now taken
from the kit's own layout, extracted by Magic with the capacitance of their wiring
(layout/stdcells.tcl, scripts/stdcell_netlist.py), in place of the kit's schematic
netlist: the same 846 transistors, with 0.1 to 0.8 fF more on each inner node. The
first 1.3 us of `startup` at tt (runs side by side in /tmp, with `signoff sim`):

| cells | trtol | time points | CPU seconds |
|---|---|---|---|
| kit schematic | 1 | 17,663 | 1054 |
| extracted | 1 | 17,375 | 1016 |
| extracted | 7 (default) | 10,270 | 590 |

With the extracted cells and the default trtol, the first 1.3 us of
`startup_zero_load` at tt and slow, `startup` at slow and `regulate` at fast ran
through without a stop (553, 563, 1248 and 692 CPU seconds), past the instants where
the schematic cells had stopped at the default (378 to 555 ns). So the converter
benches run at the default trtol.

Magic writes the extracted cells' capacitors in a different order on each build (the
same 469 capacitors and transistors, compared as sets), so two clean builds give
netlists that differ in line order only. The CI runs of commits 14003e2 and 8be07c1
agreed in every figure compared to four significant digits or better (for instance a
ripple of 14.1808 and 14.1817 mV at tt, and the same 36 offsets in comp_cal).

## A stop that came and went with the line order

Two CI runs with the same decks gave different outcomes: in the run of commit f6776e5
`startup` at slow reached its end (t_ready 0.945 us), and in the run of commit 3ae7e1f,
whose decks differ only in `.ci/run`, it stopped at 2.991 us, after the restart, with
"timestep too small" at vin_l. The two builds' logic netlists differed only in the order
of the extracted capacitors, so the matrix and its rounding differed, and the converter
still sits near the time-step collapse described above. scripts/stdcell_netlist.py now
sorts each cell's capacitors (their two nodes, then their value) and numbers them in
that order, so that every build writes the same netlist (two clean builds compared
byte for byte) and a run's outcome repeats. Whether the sorted order passes every
converter bench is what the CI run of commit 015f59d shows; the collapse itself, a
comparator resolving across a large step, is not mended yet (note ci-solver-and-step).
