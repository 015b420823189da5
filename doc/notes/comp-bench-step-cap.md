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
