# Comparator nodes overshot VCTL

With VCTL at 1.25 V at fast, three nodes went past the 1.3 V rating of the sg13_lv
devices. A NOR set-reset latch left the middle of its PMOS stack floating, and coupling
lifted it to 1.37 V. The output nodes rose to 1.32 V at the start of each evaluation,
when the precharge switches dumped their channel charge into them, and again in reset,
when the rising output coupled into the one that stayed high. The latch nodes fell to
-0.08 V as the other side was pulled down, which puts 1.33 V on the gate of a PMOS.

The latch is now a ratioed pair without stacked devices. The output precharge switches
are 1 um, so they hold the high output, and their gate comes from a slow 0.5 um long
inverter, so their channel charge goes back to VCTL. The set and clear devices are
0.3 um. A 60 ns run at fast with VCTL at 1.25 V then puts at most 1.300 V on any
comparator device (the set inverters, from the output precharge overshoot). That is on
the limit, so the comparator has no margin left when VCTL sits at the top of its range.
