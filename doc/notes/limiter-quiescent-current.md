# Limiter quiescent current

The limiter draws 16.4 uA at tt, 13.3 uA at slow and 17.1 uA at fast from VIN at zero demand (`limiter_iq`, from `signoff sim` of `limiter_tran`), against at most 8 uA. This is not met.

## Where the current goes

The table lists the branches at zero demand, 5.5 to 6 us after enable, from a limiter-only deck with the VIN meter of `limiter_tran`, before the clamp driver's tail was cut to a quarter (attempt 4, kept). The cut saves about 3.5 uA at tt and 4.7 uA at fast. Branches that scale with IB grow by about 1.4 from tt to fast, while those set by VREF and rppd stay near their tt value.

| branch | tt (uA) | fast (uA) |
|---|---|---|
| clamp driver: tail, mirrors and the CG idle follower | 4.6 | 6.3 |
| error amplifier: tail and mirrored outputs | 3.9 | 5.4 |
| adaptive tail copies | 2.6 | 2.7 |
| gate follower bias | 3.0 | 4.0 |
| reference, string sink mirror and VOUT shift | 1.7 | 1.9 |
| pass, mostly the 2 uA string | 2.6 | 0.8 |
| enable shift, sag detector, clamp idle bias | 0.2 | 0.3 |
| total (meter) | 18.7 | 21.4 |

## Attempts

1. A low-current loop: a 0.4 to 0.5 uA amplifier tail with 1:4 mirrors at 0.5 um length and no adaptive tail, a 0.75 to 1 uA follower bias, a 0.25 uA clamp-driver tail, a 0.25 uA reference, a 1 uA string in four segments each over its own well, and the zero resistor over a well driven by the gate. The last version drew 7.97 uA at fast (limiter-only deck) and, at tt, gave 49.9 deg and 2.34 MHz in the `limiter_ac` deck. It did not start: the `limiter_start` deck at tt rose to 1.38 V and settled after 1.6 us, and at fast it rose to 1.63 V.
2. The same with the five-fold amplifier tail held for the whole soft-start ramp: 1.72 V at tt and 1.74 V at fast.
3. The same with the sag detector pulling the pass gate instead of the integrator: 1.36 V at tt and 1.68 V at fast.
4. The clamp-driver tail cut to a quarter, which is kept: 16.4 uA at tt and 16.7 uA at fast in the limiter-only decks, the release peak and the 0 to 3 mA sag at tt unchanged (1.270 V, 0.250 V), and the start at fast slower, 0.82 us against 0.69 us.

## Why not

At fixed VLIM the string resistance grows as 1/I and its capacitance with its length, so the time constant of the sense node grows about as 1/I^2. At 1 uA, XS lagged VTOP by up to 0.8 V while VTOP rose at about 15 V/us at the end of the ramp (attempt 3, fast), and the loop kept charging past VLIM. With 2 uA in the string the sense settles in tens of ns, but the string alone then takes a quarter of the budget. The low-current amplifier also moves its output by at most its output current times the zero resistor, about 0.6 V, so during the ramp and after a large release it relies on the slow integrator.

Meeting 8 uA at fast therefore needs a sense network whose speed does not come from its bias current (a capacitive divider from VTOP to VOUT with a slow DC servo, for example) and an amplifier whose output current grows strongly with a large error, not a resizing of the present blocks.

## Third revision

Attempts 5 to 7 were run with `ngspice -b` on copies of the signoff decks with the limiter replaced (tt unless named), and attempt 5 also with `signoff sim` of `limiter_ac`. None was kept.

5. The follower bias cut from 3 uA to 1 uA and the pass diode from 1/67 to 1/40, so the diode carries the follower current under demand: 14.3 uA at tt, 55.9 deg and 2.005 MHz at 0.1 mA at tt, but `signoff sim ... limiter_ac --corner fast` gave 1.66 MHz, below the 2 MHz row.
6. Attempt 5 with a five-transistor amplifier (1 uA tail, no mirrored output, no adaptive copies), a 1/800 pass replica added to its tail, 440 kohm and 5.6 pF: 1.72 MHz and 43 deg at tt, which saves a further 4 uA.
7. The same amplifier with a 2 uA tail, 220 kohm and 11 pF: 1.46 MHz and 67 deg; with 1.5 uA, 300 kohm and 8 pF: 1.60 MHz and 58 deg at tt.

Every cut of the gate drive or of the amplifier lowers the crossover at 0.1 mA, which at fast has only 3 % of margin left with the present circuit (2.06 MHz). The 2 uA string, the 1.5 uA reference chain and the 1 uA amplifier tail already come to 4.5 uA, so 8 uA needs a loop whose gain at 0.1 mA does not come from its standing current, as the earlier analysis above says.
