# Overshoot and sag on large demand steps

Two rows are still missed in `limiter_tran` (`signoff sim` at each corner, schematic, limiter with the sense shift).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| VTOP - VOUT maximum, at the 3 to 0.5 mA release | 1.270 V | 1.200 V | 1.280 V | at most 1.21 V |
| sag, 0 to 3 mA | 0.250 V | 0.302 V | 0.303 V | at most 0.1 V |

Before the sense shift the CI run of commit 55efd23 gave 1.242, 1.189 and 1.254 V, and 0.31, 0.31 and 0.27 V.

## Release

During the 3 mA step the gate sits at the bottom of the follower range (O at 0.21 V, G at 1.21 V at tt), VTOP - VOUT rests about 20 mV below VLIM, and the integrator OZ winds down to 0.26 V. After the release O can rise only about 0.45 V above OZ, the output current of the amplifier times the zero resistor. The pass therefore falls from 3 mA to 0.6 mA over about 36 ns, while the excess charges the reservoir at up to 8 mV/ns, and the clamp conducts only about 30 ns after the release. The 85 mV between VLIM and 1.21 V hold about 25 pC of excess charge, so the pass would have to fall within about 10 ns.

| attempt (`limiter_tran` deck at tt) | peak |
|---|---|
| sense shift and faster soft start | 1.270 V |
| clamp driver with a quarter of the tail (present) | 1.270 V |
| clamp driver with twice the tail | 1.270 V |
| sag detector with four times the tail and output device | 1.270 V |
| sag detector pulling the pass gate instead of the integrator | 1.228 V |

Neither the clamp driver nor the sag detector sets the peak. The next step is an anti-windup that keeps OZ within reach of O while the gate drive is at its limit, or a proportional swing of O that grows with a large error.

## Sag

The first 37.5 pC packet of the 3 mA step takes 125 mV from the 300 pF reservoir before the pass can respond, so 0.1 V needs about 1.5 mA from the pass within that 10 ns packet, or a reservoir of at least 375 pF without any help from the pass. The VTOP share of the area budget (0.20 mm2) holds 300 pF.

| attempt (`limiter_tran` deck at tt) | sag |
|---|---|
| sense shift and faster soft start | 0.250 V |
| clamp driver with a quarter of the tail (present) | 0.250 V |
| sag detector with four times the tail and output device | 0.251 V |
| sag detector pulling the pass gate instead of the integrator | 0.343 V |

Moving the lower plate of the reservoir to VSS does not help these two rows, because the packets are drawn from VTOP to VOUT in this bench either way, and it is not built.

## Third revision: attempts on the release peak

A probe of the `limiter_tran` deck at tt showed why the pass turns off slowly. During the 3 mA step the pass is in dropout, with VTOP about 0.17 V below VIN, so the loop is saturated with O at 0.21 V and G held by the follower at O + 1.0 V. After the release O rises at only about 9 mV/ns, G rises 0.1 V in 40 ns, and the pass current falls mostly because VTOP approaches VIN. The peak therefore follows VIN - VOUT, which is why the row is met at slow (2.1 V in).

The attempts below were run with `ngspice -b` on a copy of the signoff deck of `limiter_tran` with the limiter replaced, at tt unless a corner is named.

1. A 0.2 pF capacitor from VTOP to O and a G pull-up copying the clamp driver's VS40 branch (12/2 um): 1.272 V.
2. Attempt 1 with an O pull-up gated by the clamp replica (CGB, 2/0.45 um) and a CG floor follower from NK1: 1.273 V, and VTOP - VOUT then swung from 0.95 to 1.29 V at 0.5 mA (the relaxation of limiter-helper-oscillation).
3. The clamp threshold at 20 mV instead of 40 mV: 1.262 V.
4. Attempt 3 with the clamp-driver sink at three times its diode instead of four and twice the tail replica: 1.205 V, but CG then idled at 1.34 V during the 3 mA step, the clamp carried the excess for 400 ns after the release and the slew down fell to 3.8 uA/ns.
5. Attempt 4 with an OZ floor (a follower from two diodes) and four times the OZ lift while the clamp conducts: 1.216 V at tt and 1.185 V at fast, slew down 20.9 uA/ns at tt, but 119 uA at zero demand at fast, because CG idled in conduction.
6. Attempt 5 with the threshold at 30 mV: 1.196 V at fast and 12.4 uA at zero demand, but a slew down of 13.6 uA/ns. A sink at 3.5 times instead gave 1.228 V.
7. Attempt 6 with a 2 uA current into O, switched by CGB: slew down 77 uA/ns at tt and 81 uA/ns at fast, peak 1.226 V at tt and 1.199 V at fast, but VTOP - VOUT at 0.05 mA fell to 0.935 V at tt.

None of these was kept. The best figure that kept every other row was the circuit of the second revision (1.270 V at tt). Attempts 4 to 7 show that an earlier clamp brings the peak under 1.21 V, but only while the integrator is held near its level at 0.5 mA after the release and a helper on O neither idles in conduction at fast nor relaxes at light load. The next step is an OZ floor that tracks the pass current and a clamp driver whose idle level during heavy demand is set separately from its zero-demand idle.
