# Zero-load start: the reservoir refill after READY

`startup_zero_load` at tt (signoff sim, schematic) reached the band 0.72 us after enable
but then rose to 0.99 V against the 0.95 V row, with no fire after READY. The precharge
drew about 70 pC from the VTOP reservoir, whose lower plate is VOUT. The limiter refilled
it over the next 150 ns, and because READY came only 100 ns after the precharge, the
shunt had already let go and the refill charge stayed in VOUT.

The logic now waits ten clocks instead of two between the precharge and the search, so
the release and READY come 200 ns after the precharge and the refill lands while the
shunt still holds VOUT.
