# Ripple limit cycle at 2.3 V and -40 C

`regulate` takes the ripple over 1 us, 0.5 us after READY, from a preset state, and
meets 50 mV at the three locked corners. Over longer runs the regulation loop can settle
into a wider steady pattern. `regulate_long` starts from an enable edge with a 1 mA sink
and takes the ripple from 0.5 to 4.5 us after READY. Its row `ripple_long` in
`long/whetcap_long.toml` allows the specification's 50 mV.

| corner | ripple over 4 us | pattern |
|---|---|---|
| ss, 2.3 V, -40 C (slow_cold_high) | 52.5 mV | 29 to 36 mV in most 250 ns windows, bursts to 52.5 mV |
| ff, 2.3 V, -40 C (fast_cold_high) | 62.0 mV | 53.6 to 54.1 mV in every 250 ns window from 3 us after READY |
| tt | none, the run stopped at 2.50 us | 44 mV in the first 250 ns window, then 21 mV |

These are `signoff sim` runs of `regulate_long` at commit 16bf1a2 with the bench as it is
now, on the schematic with the comparator extracted. The mean stays within 0.893 to
0.901 V, and efficiency is 65 to 66 %. The tt run stopped with "Timestep too small"
(note timestep-collapse-outside-ci).

## Cause

At ff, 2.3 V and -40 C the units fire in bursts of six clocks and pause for five, a
cycle of about 7.3 MHz. The limiter's loop crosses over at 7.7 MHz with 37 deg at 1 mA
there (`limiter_ac` at fast_cold_high; 34 deg at 0.5 mA at slow_cold_high, against
45.8 deg or more at the locked corners). A phase-1 toggle moves its packet from the
reservoir into the flying capacitors, and VOUT gets that charge only as the limiter
refills VTOP, 20 to 40 ns later. In the wide pattern every burst begins with a phase-1
toggle, so the first packet lands two clocks after the output crossed the threshold, and
the last burst's refill keeps VOUT rising through the first skips. VTOP - VOUT swings
from 1.12 to 1.21 V with the bursts, and the packets grow with it. At slow_cold_high,
where most bursts begin with a phase-2 toggle, the windows hold 29 to 36 mV.

## Attempts

None of these is kept.

1. After a skip, the first fire took the phase-2 toggle of its pair first, and the
   passed-over phase-1 toggle followed on the next fire (commit fd78f40, records run by
   hand with chgtol 1e-15). Over 4 us: 59.2 mV at fast_cold_high (47 to 51 mV in 250 ns
   windows) and 44.8 mV at fast; slow_cold_high and slow stopped at 0.67 and 4.18 us.
   The bursts still ran six to seven fires with five skips. The added logic (3 flip-flops
   and 33 gates) cost 10.5 uA at tt with the same 54 fires a microsecond and no swap
   in the window, and `regulate` at fast gave 59.4 % efficiency, below 60 % (61.0 % in
   the CI run of commit 7caec96).
2. The reservoir's lower plate on VSS. `regulate_long` stopped at 1.87, 1.85 and
   2.47 us at slow_cold_high, fast_cold_high and tt; the 250 ns windows held 33 to
   38 mV, and VTOP - VOUT reached 1.227 V at tt, against 1.199 V with the reservoir on
   VOUT. The disable path, which must then empty VTOP into VSS, was not built.
3. The limiter's loop alone (`limiter_ac` and a limiter-only deck with bursts of three
   18 pC packets every 100 ns). The 7 um MIM squares on VS and VS40 widened to 26 um
   gave 4 to 6 deg more margin at 2.3 V and -40 C but 1.98 MHz at 0.1 mA at fast. The
   zero resistor halved, with twice the integrator capacitance, narrowed the burst swing
   of VTOP - VOUT from 1.105 to 1.209 V to 1.106 to 1.196 V and dropped the crossover at
   0.1 mA to 1.36 MHz at slow. The zero resistor in rhigh gave 1.53 MHz at fast.

## Next step

The loop gain of the limiter grows about fourfold from 0.1 to 1.5 mA of demand with the
pass device's transconductance, so its crossover meets the burst cycle. A gate drive
whose gain falls with demand (a degenerated transconductor into the pass diode) would
hold the crossover near 2 to 3 MHz at every demand. The reservoir on VSS delivers every
packet at once but needs the review of an architecture change and a disable path that
keeps the output below 1.3 V.
