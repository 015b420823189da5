# Output latch gave hysteresis

The first output stage was a NAND set-reset pair driven directly by OUTP and OUTN. The
gate that would have to change state loads its latch node with more Miller capacitance
than the one that holds, so the previous decision was favoured. Thresholds found with a
rising staircase disagreed with those from a constant input by about 2 mV.

OUTP and OUTN now drive one inverter each, and those drive the set-reset latch. Both
inverters start every evaluation from the same state, so the latch nodes see the same
load whatever DEC holds.
