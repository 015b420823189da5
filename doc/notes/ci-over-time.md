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
