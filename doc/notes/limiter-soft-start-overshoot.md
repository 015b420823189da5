# Soft start too slow for a start into load, and its overshoot

With the soft-start capacitor at 17 um square, PRE ended about 350 ns after enable, and until then the pass carried only its zero-demand current. A start at tt (limiter-only deck, as `limiter_start`) settled 0.78 us after enable with the 1 mA load and 1.02 us with 900 ohm, against 0.5 us.

The capacitor is now 10 um square, and PRE ends about 125 ns after enable. That alone overshot VTOP - VOUT to 1.26 V at tt: the sag detector became active at the end of PRE, while VTOP followed the ramp 0.2 to 0.5 V below the moving target, and it pulled the integrator OZ down by 0.4 V. At the end of the ramp the pass then carried far too much current until the clamp caught it.

The sag detector now waits for a ramp flag, an inverter on SS skewed high by a weak NMOS, so it stays off while SS is below about 1.1 V. The loop follows the ramp with its proportional path alone and the peak fell to 1.16 V at tt.

A second effect showed at the fast corner. The fifteen-fold tail of the VREF-to-current amplifier was switched off when SS passed about 1.4 V, which came after the ramp, and the offset of that amplifier at the lower tail moved S by about 25 mV (4 % of VLIM) while the start settled. The boost now ends with PRE, before the ramp ends, so the step falls inside the ramp.

Figures of `limiter_start` after these changes are in limiter-start-into-load.
