# Phase pattern lockup

The round-robin pointer of `ctrl` is not stored. The four phase flip-flops step through
an eight-state cycle (0000 0001 0011 0111 1111 1101 1100 0100), and each state names the
next unit to fire. The first next-state equations used one two-input gate a bit, and
matched that cycle exactly. An enumeration of all 16 patterns showed that the eight
unused ones fell into a second cycle, 0101 and 1010, in which every fire toggles all four
units at once. Reset never enters it, but an upset would have stayed there.

The fix makes phase[0] a multiplexer (phase[2] ? phase[1] : ~phase[3]) instead of an OR.
The cycle is unchanged, and every unused pattern now returns to it within three fires.
The cost is one more gate.
