# CI over its 120 minutes again: solver and step cap

The landing of commit 9b5ad76 did not finish within the 7200 s that CI has, although a
clean clone of commit 14003e2, with the same circuits, took 6011 s by hand on this
8-core machine (README, Simulation cost). About half of the CPU time was `comp_cal`'s 36
mismatch runs, the other half the converter benches; the comparator's own configuration
ran its 36 extracted runs before the converter's started.

Runs made for this note, each a copy of a `signoff sim` deck run by hand in /tmp with one
ngspice thread, eight to eleven runs side by side (so CPU times carry some contention):

| run | change | CPU s | time points | figures |
|---|---|---|---|---|
| `regulate` tt | none (0.2 ns cap, Sparse 1.3) | 1167 | 17,693 | 0.898131 V, 14.18 mV, 65.52 %, 1.25984 V |
| `regulate` tt | KLU | 945 | 17,689 | 0.898131 V, 14.18 mV, 65.52 %, 1.25984 V |
| `regulate` tt | 0.5 ns cap | stopped at 640.65 ns | | "timestep too small" at vin_l |
| `regulate` tt | 1 ns cap | stopped at 640.65 ns | | "timestep too small" at vin_l |
| `comp_cal` fast sample 1 | none (reltol 1e-4, 0.1 ns cap) | 421 | 12,136 | code 34, 3.21 mV after, 5.64 mV before |
| `comp_cal` fast sample 1 | 0.2 ns cap | 389 | 9,453 | the same |
| `comp_cal` fast sample 1 | KLU | 371 | 12,138 | the same |
| `comp_cal` fast sample 1 | KLU and 0.2 ns cap | 301 | 9,453 | the same |
| `comp_cal` fast sample 1 | reltol 1e-5, 0.05 ns cap | 904 | 25,944 | the same |
| `comp_cal` fast sample 6 | none | 396 | | code 33, 1.21 mV after, 2.34 mV before |
| `comp_cal` fast sample 6 | KLU and 0.2 ns cap | 316 | 9,557 | the same |
| `comp_cal` fast sample 6 | reltol 1e-5, 0.05 ns cap | 843 | 26,375 | the same |
| `comp_cal` tt sample 3 | none | 501 | 12,115 | code 36, 1.21 mV after, 5.64 mV before |
| `comp_cal` tt sample 3 | KLU and 0.2 ns cap | 359 | 9,663 | the same |
| `comp_cal` slow sample 5 | none | 454 | 11,826 | code 42, 1.21 mV after, 8.94 mV before |
| `comp_cal` slow sample 5 | KLU and 0.2 ns cap | 396 | 9,789 | the same |
| `comp_offset` tt, extracted | none | 102 | | code 33, 0.75 mV after |
| `comp_offset` tt, extracted | KLU | 91 | | the same |

Findings:

- The converter benches are not held by their 0.2 ns step cap: a quarter of `regulate`'s
  steps sit at the cap between clock edges, but a larger cap gained nothing before the
  run stopped at 640.65 ns, at the same instant with 0.5 and 1 ns. The cap keeps the
  step from crossing a resolving comparator (note timestep-latch-outputs), so it stays.
  The saved waveforms of the 0.5 ns run show that collapse again: in the last accepted
  steps (640.26 to 640.65 ns) the comparator was resolving 1.15 ns after a rising clock
  edge, with its inner enable ENI falling 0.37 V and P, Q and OUTP 0.17 to 0.22 V in one
  0.22 ns step. In the quiet disable of `startup_zero_load` the 0.2 ns cap sets about 500
  of the 630 time points every 100 ns (CI run of commit f6776e5), so a comparator that the
  solver can cross with larger steps would cut the converter benches' cost by about a
  third; that mend is not made yet.
- KLU in place of Sparse 1.3 gives the same time points and figures for about 19 % less
  CPU time in `regulate` and 11 % in `comp_offset`. Both configurations now ask for it.
- In `comp_cal` a 0.2 ns cap gave the same codes and offsets as the 0.1 ns cap on the
  four samples run, and on the two fast samples the same as reltol 1e-5 with a 0.05 ns
  cap. Fast sample 1 also confirms reltol 1e-4: the default's 1.71 mV (note
  comp-bench-step-cap) was the wrong one, and the tighter runs agree on 3.21 mV. With KLU
  the bench takes 20 to 30 % less CPU time a sample.
- Larger caps in `comp_cal` with KLU, the same four samples eight side by side: 0.4 ns
  gave the same figures in 8,300 to 8,900 time points but no less CPU time (345 to 384 s),
  and 1 ns lost slow sample 5's offset after calibration (no figure). The bench keeps 0.2 ns.
- `.ci/run` now starts the comparator's configuration once the converter's run has
  started `startup_zero_load`, its last long bench, so that the comparator's 36 short
  runs fill the cores left idle at the end instead of going first.
- `startup` at fast with KLU took 1249 s of CPU against 2365 s in the CI run of commit
  14003e2 with Sparse 1.3, with the same figures (t_ready 0.987 us, stress 1.273 V).

## The CI runs that followed

- Commit f6776e5 (KLU, the 0.2 ns cap, the comparator's run started in the converter's
  tail at normal priority): 85 minutes (5109 s). `startup_zero_load` took 1679 to 1829 s,
  since the comparator's eight runs shared the cores with it for its first quarter hour.
  The model bench stopped at its comparator deck: ngspice has no .noise with KLU
  ("Noise simulation is not (yet) supported with 'option KLU'"); that deck now asks for
  Sparse 1.3 again, and `signoff sim` of the model bench was run after the change.
- Commit 3ae7e1f (the comparator's run at the lowest priority): 74 minutes (4443 s),
  `startup_zero_load` 1191 to 1251 s. `startup` at slow stopped at 2.991 us with
  "timestep too small" where the run of f6776e5 had passed with the same decks: the two
  builds' logic netlists differed in the order of their capacitors (note
  timestep-latch-outputs), which is now fixed by sorting them.

- Commit 7caec96 (the same decks and schedule, capacitors sorted): 69 minutes (4130 s),
  both configurations SIGNOFF OPEN, no converter run stopped, and every figure compared
  (the stress, limiter, trim, decision, zero-load and offset rows) equal to the CI run of
  commit 14003e2. `startup_zero_load` started 43 minutes into the converter's run, after
  `comp_cal`, the model bench and the logic's commands.

## Solver options against the collapse (2026-12-24)

Copies of the `signoff sim` deck of `regulate` at tt (commit b6b75dc, KLU, default
reltol), run by hand in /tmp to 1 us, six side by side with one ngspice thread each:

| run | step cap | option | result | CPU s |
|---|---|---|---|---|
| reference | 0.2 ns | none | reached 1 us | 383 |
| A | 0.5 ns | none | "timestep too small" at 640.654 ns, vin_l | 226 to there |
| B | 0.5 ns | itl4=100 | the same stop at the same instant | 228 to there |
| E | 0.5 ns | chgtol=1e-15 | reached 1 us | 590 |
| D, F | 0.5 and 1 ns | chgtol=1e-16 | stopped by hand after 7 minutes, slower than E | |

Up to its stop, A ran at about 350 CPU seconds a simulated microsecond against 383 for
the reference, so a larger step cap saves under a tenth of the time in a regulating
bench. Ten times as many Newton iterations a step (B) do not move the stop, so the
failure is not a slow convergence: once a step has crossed the regeneration, the next
point fails at any step size, as if the charges stored with the last accepted point no
longer matched its voltages. A charge tolerance below the default 1e-14 C (E) lets the
step control see the femtofarad nodes of the latch, and the run passes, but it costs half
as much again as the 0.2 ns cap. The cap stays at 0.2 ns; the mend in the circuit that
finding 10 asks for is still open.

Not run: the other 32 samples of `comp_cal` with the 0.2 ns cap outside CI; CI runs all
36 and its figures stand in the README. What the CI run that follows took is in the
README's Simulation cost section.
