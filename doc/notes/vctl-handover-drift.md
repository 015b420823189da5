# VCTL rising after the boost

With the whole integrator pull-up (0.41 uA) through the 2 um replica diode, the diode was denser than the follower at light load. When the boost stopped, VCTL settled above X and rose to 0.966 V at tt in a shortened copy of the `vctl_load` deck, and from the densities a start with no load would have risen about 40 mV.

The diode now carries a quarter of the pull-up, below the follower's density at the 15 uA bleed, and it is 1/90 of the follower against the capacitor ratio of 1/83, so that VCTL leads X during the ramp at every corner of the capacitors. VCTL can then only sag when the boost stops, and the boost, still enabled for about 1 us after PG, lifts it again.
