# Trim range at slow against trim step at fast

A capacitive trim moves the threshold by about the pair's I/gm times ln(CP/CQ), so the
same code gives about 2.1 times the shift at fast (105 C, VCTL 1.25 V) as at slow
(-40 C, VCTL 1.05 V). The range must be at least 20 mV at slow and the step at most
2 mV at fast, and the steps at the ends of the code range are about 1.2 times the mean
step, so little room is left between the two.

PMOS accumulation capacitors (n-well on the trim line) were tried to make the shift
less temperature dependent. The range fell to 3 mV at slow and 13 mV at fast, so they
were dropped. The NMOS unit was instead shortened from 0.22 to 0.20 um, which gave
+22.8 and -21.0 mV at slow and a largest step of 1.60 mV at fast in `comp_trim`.

Mismatch spreads the step at the middle code. Bit 5 is one 32-finger device on each
side, and the length mismatch of a single device (2 nm on 0.2 um) moves its capacitance
by about 1.5 %. In 12 samples at tt the measured steps ranged from 0.2 to 1.7 mV
against 0.85 to 1.23 mV nominal. Splitting bit 5 and bit 4 into several instances would
average this out, at the cost of more devices.
