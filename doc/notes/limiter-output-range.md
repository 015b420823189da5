# Limiter amplifier output range

With five-transistor amplifiers the outputs could not rise above the tail node, about VOUT + 0.8 V. At the fast corner the pass gate then stopped at 2.0 V, the pass leaked about 10 uA at zero demand, and VTOP - VOUT rose to 1.36 V. The clamp gate could not reach VOUT + 1 V either.

Both the error amplifier and the clamp driver now have mirrored outputs that swing to VIN.
