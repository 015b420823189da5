# Phase wrapping in the loop-gain testbench

The continuous phase from ngspice started one turn off at some operating points, and the testbench printed margins above 400 deg. The phase at crossover is now wrapped into -180 to 180 deg before the margin is taken.

A failed measure keeps its old value, so the testbench also presets the crossover to -1 and treats a point with no crossover as stable only when the loop gain is below 0 dB at every frequency.
