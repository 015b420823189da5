# Overshoot and sag on large demand steps

Two rows are still missed in `limiter_tran`.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| VTOP - VOUT maximum (3 to 0.5 mA) | 1.242 V | 1.189 V | 1.254 V | 1.21 V |
| sag, 0 to 3 mA | 0.31 V | 0.31 V | 0.27 V | 0.1 V |

The first 37.5 pC packet of the 3 mA step alone takes 125 mV from the 300 pF reservoir, so the pass must reach about 1.5 mA within 10 ns. The error grows at 10 mV/ns, and the amplifier needs about 20 ns before the gate leaves the zero-demand level.

At the release the pass carries 3 mA with its gate at the bottom of the follower range, and VTOP - VOUT sits about 50 mV below VLIM. The error must first change sign before the gate rises, and VTOP rises at 8 mV/ns meanwhile. The clamp conducts only about 20 ns after VTOP - VOUT passes VLIM + 40 mV.

A clamp driver with a sink of twice instead of four times its diode kept the maximum at 1.17 V at tt, but it turned the clamp on at zero demand at the fast corner (see limiter-clamp-idle-sink.md). A faster path from the sense string to the gate will need more quiescent current.
