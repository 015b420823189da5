# Comparator kickback shifted the threshold

The first `comparator` drove the input-pair gates straight through the CAL transmission
gates. At tt the evaluation kick (the tail falling from about 0.5 V and the drains
falling to VSS) pulled the divider tap, 0.5 pF behind 100 kohm, down by 28 mV peak to
peak. That node cannot recover within a cycle, so it sat 8 mV above its average at each
rising edge, while INP (1 kohm, 1 pF) recovered. The result was an 8 mV offset that
calibration cannot see, because CAL puts both gates on VREF.

The gates are now sampled. The input switches open one gate delay after CLK rises and
before the tail turns on, so the kick stays on the gate, and they close again in reset.
A first try without hold capacitors failed at slow: the floating gates followed the
tail down by 300 mV and evaluation had not ended 4 ns after the edge. A 7 x 7 um
cap_cmim on each gate holds the droop to about 100 mV.
