# ls_up latch did not flip

The first `ls_up` had a latch of 0.6/0.13 and 1.2/0.13 um devices and then of
0.5 um long devices. In a unit testbench at tt the coupled edge lifted the low latch
node by only 0.3 V, so the top-plate switches never turned on; with the long devices
it flipped at tt and ff but not at ss and -40 C, where the edge reached 0.6 V above
VOUT against a trip point near 0.58 V and the skewed latch pulled it back.

The cause was the latch nodes' own capacitance (gates of long devices and the output
inverter) dividing the 24 fF coupling capacitor's step. The latch is now of minimum
devices, with the output inverter reduced to 0.6/0.3 um and the power-up bias done
by 1.5 fF caps to the rails instead of a strong size skew. The unit testbench then
switched at tt, ss and ff with 0.54 ns or more of dead time at the switch gates.
