# Comparator benches ran slowly or inaccurately

ngspice caps the internal time step at the print step when no maximum is given, so a
`tran 20p` line held every run to 20 ps. The first `comp_cal` took 13 minutes for 1 us
at tt with the control logic, and stopped with "timestep too small" at 971 ns.

A print step of 0.1 ns with a 0.2 ns cap ran `comp_trim` eight times faster but moved
thresholds by up to 0.2 mV and a step by 1.1 mV, and reltol=1e-4 did not recover them.
A 50 ps cap in `comp_trim` agrees with the 20 ps runs to within one search step (0.1 mV)
and takes about 1 minute a corner. In `comp_cal` a 0.2 ns cap moved the offset before
calibration by one ramp step against a 0.1 ns cap, so it keeps 0.1 ns, and a run then
takes 3.5 to 4 minutes of CPU a sample (12 mismatch samples at one corner took 20 to
24 minutes with two runs side by side). A finer cap for `comp_cal` was not tried.

## The shorter calibration run, and its tolerances

The ten settling clocks moved READY past the edge at which `comp_cal` read the code
after calibration, so every sample printed "no offset after calibration" (CI run on
commit 8b44d75). The bench now takes the offset before calibration in the logic's 24
waiting clocks after EN (code 32, CAL low), and the offset after it from rising edge 44,
three clocks after READY, in 0.5 mV steps over +-4 mV: 759 ns in place of 1059 ns.
Samples 1 and 2 with the extracted logic cells (signoff sim, runs in /tmp), offset
after calibration in mV and the code found:

| corner | reltol 1e-4, 0.1 ns cap | default, 0.1 ns | 1e-4, 0.2 ns | default, 0.2 ns |
|---|---|---|---|---|
| tt | 1.21 (35), 1.21 (32) | 1.21, 1.21 | 1.21, 1.21 | 1.71, 1.21 |
| fast | 3.21 (34), 0.21 | 1.71 (35), 0.21 | not run | 1.71 (35), 0.21 |

At fast the default reltol ended the search one code away in sample 1, so the bench
keeps reltol=1e-4 and the 0.1 ns cap: 12,100 time points a sample, against 8,700 at the
default reltol.

## The 0.2 ns cap, retried

With the drawn comparator extracted, four samples (fast 1 and 6, tt 3, slow 5) gave the
same codes and offsets at a 0.2 ns cap as at 0.1 ns, and fast samples 1 and 6 the same
as reltol 1e-5 with a 0.05 ns cap, so the bench now caps the step at 0.2 ns and keeps
reltol 1e-4 (note ci-solver-and-step).
