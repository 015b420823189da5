# Level shifter at the lower control supply

With VCTL brought down from about 1.1 V to 0.95 V, `regulate` at tt (signoff sim,
schematic) ran away to 1.28 V at the output with 667 mV of ripple and 2.15 V of stress.
At the precharge edge the phase-2 shifter of unit 0 did not flip: its latch nodes moved
only to 0.51 V and 0.44 V above VOUT and fell back, so both top-plate switches of the
unit conducted. The 4 x 4 um coupling capacitors (24 fF) moved a latch node by only about
half the 0.95 V edge, against the latch devices that held it.

The coupling capacitors are now 7 x 7 um (74 fF). The same bench then ran with every
shifter output following its input (`ls_hold_ns` = 0) at 0.897 V, 45 mV of ripple and
1.26 V of stress.
