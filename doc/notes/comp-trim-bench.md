# Trim search disagreed between passes

The first `comp_trim` searches failed to bracket thresholds. Three faults were behind it.
The input staircase stepped exactly at the rising edge, so the sampling switch caught a
part of the step. It now steps 1 ns after each edge. The circuit faults in
comp-latch-hysteresis and comp-switch-tracking made the result depend on earlier cycles.
Last, the divider tap settles from the operating point with a 50 ns time constant, by a
few tens of microvolts, so a later pass can disagree with the one before at the 0.1 mV
level. A later pass that finds no change of DEC now puts the threshold on its window edge.

Two ngspice traps cost time. In a control block `>` redirects output, so comparisons
must use `gt` and `lt`. A vector made by `let` after a `tran` lives in that transient's
plot and disappears with it, so every loop variable is created before the first `tran`
and each transient plot is destroyed once DEC has been read.
