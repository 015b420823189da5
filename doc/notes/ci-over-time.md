# CI over its 120 minutes

The landing of commit 7ef6276 did not finish within the 7200 s that CI has. A clean
clone of commit 8b44d75 run by hand gave the cause, from the decks' own time lines
(`Total analysis time`) and the run folders' times:

- the converter benches cost 13 to 16 CPU-minutes a simulated microsecond (regulate
  3.2 us: 2472, 2776 and 3149 s at tt, slow and fast; startup 4.8 us: 3033 s at tt),
  twice the figure before trtol = 1 and the drawn comparator;
- `comp_cal` took 13 to 14 minutes a sample at reltol 1e-4 and a 0.1 ns step cap, and
  has 36 samples; it also printed no offset after calibration, since the ten settling
  clocks had moved READY past the edge at which it read the code;
- `startup_zero_load` ran 5 us at three corners and was among the last to start.

About 1100 CPU-minutes in all, more than 8 cores give in 120 minutes.

Fix, each part measured on runs in /tmp before the CI run that follows it:

- the logic's cells extracted from the kit's layout with their wiring capacitance,
  and trtol back to its default (note timestep-latch-outputs): about half the time
  points and half the CPU time in the converter benches;
- `regulate` judged over 1 us, 0.5 us after READY, in place of 2 us (2.1 us run):
  on the CI run's waveforms of commit 8b44d75 the mean moved by at most 0.7 mV, the
  ripple by at most 2.6 mV (downward at slow) and the efficiency by at most 1.1 %;
- `startup` disables at 1.6 us and restarts at 2.4 us (3.4 us run), since READY came
  by 0.94 us; `startup_zero_load` keeps its 1 us disable, from 1.71 us (4.1 us run);
- `comp_cal` reads the offset before calibration in the logic's wait, which it had
  spent idle, and the offset after from three clocks after READY in 0.5 mV steps
  (note comp-bench-step-cap): 759 ns in place of 1059 ns;
- the benches are listed longest first and the zero-load rows included first, but
  signoff starts the runs in the order of the locked rows, so `startup_zero_load` still
  starts after `comp_cal` (CI run of commit 8be07c1) and ends the run.

## Third time: the landing of commit 58fc5af

The landing of commit 58fc5af did not finish within the 7200 s: its sign-off step alone
took 6868 s. Its decks were those of the CI run of commit 7caec96, which took 69 minutes,
but this machine now runs each of them about twice as long. In a clean clone of commit
58fc5af run by hand, `regulate` took 1732 / 1759 / 1689 s of analysis at tt / slow / fast
against 882 / 875 / 830 s, `startup` 2250 to 2270 s against 1107 to 1220 s, and a
`comp_cal` sample about 12 minutes against 5.5.

Cause: about half of the CPU time was `comp_cal`'s 36 samples, and in that bench the
logic's transistors took most of it. Run alone with `ngspice -b` on a copy of the `signoff
sim` deck of tt sample 1: 534 s as built, and 107 s with the logic replaced by sources
holding its outputs. The logic's cells (18 flip-flops among them) outnumber the
comparator's devices several times over, and no row of `comp_cal` judges them.

Fix: `comp_cal` runs the logic's gate netlist, the same cells that the converter benches
run as transistors, in Icarus through ngspice's d_cosim (benches/ctrl_cosim.v, compiled by
make). Its outputs swing to VCTL through 3 kohm, and its draw from VCTL is a charge at
each clock edge as the transistor logic drew it (170 fC rising, 195 fC falling, 27 % of
that after READY). Two loads that did not do:

- a steady 32 uA: VCTL over its first 289 ns averaged 0.9202 V against 0.8956 V with the
  transistor logic (tt sample 1), since that logic draws its charge in pulses of up to
  430 uA;
- the pulses from ddt() of the clock: at one edge of tt sample 2 they pulled VCTL to
  0.44 V, PG fell for 0.9 ns, the logic reset, and the search came seven clocks late.

The charge pulses come from the clock's slope through 1 pF and 500 ohm. Against the
transistor logic, VCTL then averaged 9 mV high over 2 to 289 ns in tt sample 1 and within
2 mV in every window from 2 to 759 ns in tt sample 2, whose search ran on the same edges
with the same codes.

`signoff sim signoff/whetcap.toml comp_cal` at each corner at this commit, eight runs
side by side, took 152 to 208 s a sample, against about 12 minutes in the clean clone of
commit 58fc5af. Against that clone's figures (fast samples 10 to 12 had not run there):

| corner | trim codes | offset before | offset after |
|---|---|---|---|
| tt | 11 of 12 the same; sample 11 ends at 31 against 32 | all 12 the same | 6 of 12 the same, 5 one 0.5 mV step apart; sample 11 2.71 mV against 1.71 mV |
| slow | all 12 the same | all 12 the same | 9 of 12 the same, 3 one step apart (largest 1.21 mV) |
| fast | 9 of 9 the same | 7 of 9 the same, samples 8 and 9 one 1.65 mV step apart | 4 of 9 the same, 5 one step apart; 6 of 12 over 2 mV (largest 3.71 mV, sample 11, code 32) |

In tt sample 11 the threshold at code 32 lies within a step of zero (0.693 mV before
calibration), so its search's first decision is a close one, and here it went the other
way: the row now misses at tt in that sample (pending `whetcap:spec:offset_after_cal`).

The converter benches keep the logic as transistors, since their stress, efficiency and
zero-load rows judge its devices.

The CI run of commit 15b858a on a clean clone took 90 minutes (5411 s), the sign-off
step of the converter's configuration 4918 s, with every `comp_cal` figure the same as
those runs of `signoff sim` and every other row of the README's results table the same as
in the CI run of commit 7caec96. `startup_zero_load` started 47 minutes in and ended the run. That is within the
120 minutes of a landing but not within the plan's 60 (pending `ci_time`).

## Fourth time: chgtol 1e-15 in every converter bench

The time-step stops need chgtol = 1e-15 in every converter bench (note
timestep-collapse-outside-ci), which costs about 1.56 times the default in `regulate` at
tt. With the runs in their former order CI would have come to about 130 to 140 minutes.

Cause: no locked row names `startup_zero_load`, so signoff started its three 4.1 us runs
after `comp_cal`, 47 minutes into the converter's run, and they ended CI with the other
cores idle.

Fix: the bench and the project's rows on it moved to signoff/zero_load.toml, which
`.ci/run` starts beside the converter's configuration; the comparator's configuration
starts when the first of the two ends. In the CI run of commit 690e3f0 the zero-load
configuration took 4244 s of sign-off and the converter's 6953 s; the whole run took
7305 s with three to five runs outside CI on the same 8 cores. The converter's
configuration is now the longest path: its ten converter decks, `comp_cal`'s 36 samples,
the block benches and the planted fault run in that order. `ci_time` stays pending.
