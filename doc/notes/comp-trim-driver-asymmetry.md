# Offset at code 32 from the trim line drivers

While the tail was being widened, a copy of the `comp_trim` deck at fast with a 1.8 um
tail gave a threshold of +3.3 mV at code 32 and a step of -0.6 mV from code 31 to 32, so
the trim was no longer monotonic. Steady alternating inputs placed the threshold
between +3.25 and +3.75 mV, so it was not hysteresis, and moving INN to a 1 kohm source
did not change it, so it was not the divider tap either.

P's capacitors sat on T0 to T5 directly, which the bench (and the logic) drives, while
Q's sat on TB0 to TB5 from minimum inverters. The evaluation edge kicks a trim line
through the inverted channel, so only Q's lines moved, and at code 32 all 32 units of bit
5 hung on one 0.3 um inverter. Splitting bit 5 into four devices changed nothing.

Both arrays now hang on equal inverters, TB from T and TP from TB, and bits 4 and 5 get
wider ones. The same deck then gave -0.66 mV at code 32 and a smallest step of 1.6 mV.
