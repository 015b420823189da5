# Standing current of the replica diode

In the first cut the replica diode between G and X carried a standing current from its own PMOS source into G and out of X through its own NMOS sink (70 nA each, mirrored from IB with unequal lengths). `vctl_load` at tt gave VCTL 0.924 V at the zero-load profile and PG only 3.15 us after EN. The integrator (gm about 3 uS) takes up a difference between the two mirrors only with an error at FB, and 16 mV of error there means about 50 nA.

The diode now takes its current from the integrator's own pull-up (a quarter of it, XMOGD), and the rest of the pull-up goes to X directly. All of the pull-up ends in X, so the split sets no offset.
