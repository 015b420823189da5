# vctl reference and the bias kick

VCTL is the gate voltage of a replica chain (replica, PTAT drop, diode) less the follower's drop. About 1 Mohm sits in that chain, so any extra current moves G by volts. The bias start-up kick and an unscaled start-up boost both drove G to VIN and VCTL to 1.39 V.

The fix has three parts. G is held low for about 100 ns after EN (XRHOLD, XCHOLD) until IB has settled. The start-up boost feeds a copy of the chain scaled by ten, so G charges fast without moving its final value. The lower half of the copy is released about 50 ns after the boost current stops (LATE), so G can only dip, never rise, when the boost ends.
