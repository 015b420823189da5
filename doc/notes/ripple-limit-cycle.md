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
| slow | none, the run stopped at 1.17 us | |
| fast | none, the run stopped at 0.60 us | |

These are `signoff sim` runs of `regulate_long` on the schematic with the comparator
extracted: at commit 16bf1a2 for the first three rows and at commit d3972b9 (the same
circuit and bench) for slow and fast. In the two runs that reached their end the mean
stays within 0.893 to 0.901 V, and efficiency is 65 to 66 %. The tt, slow and fast runs
stopped with "Timestep too small" (note timestep-collapse-outside-ci). With
`.option chgtol=1e-15` added to a copy of the deck, the same circuit gave 62.0 mV at
fast_cold_high (250 ns windows 52.7 to 58.2 mV) and 45.6 mV at fast (63.6 %), and the
slow run stopped at 2.13 us (23.5 mV over the 0.87 us it held after READY + 0.5 us).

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

Attempt 6 is in the circuit from commit 57d592a on; the others are not.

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
4. The limiter's gain made to fall with demand, by a resistor between the pass diode's
   gate node and the follower's source (8 to 20 kohm, a 4 um PMOS diode across it for
   large currents), with the string's feed-forward capacitor XCFF widened from 7 to
   28 um and the zero resistor lengthened by 10 to 15 %. `limiter_ac` only, on the
   schematic, run in a copy of the tree. With 16 kohm the worst margin became 48.6 deg (at slow_cold_high;
   50.1 deg at fast_cold_high, against 33.9 and 37.4 deg), the crossover at 1 mA
   5.8 MHz (against 6.9 and 7.8 MHz) and 2.18 MHz at 0.1 mA at fast. But the drop
   across the resistor takes the gate's range: the loop gain stays below 0 dB (the
   pass out of drive) from 0.5 mA at slow and at 1.5 mA at slow_cold_high, and at
   1.5 mA at tt it crosses over at 61 kHz. The resistor alone (8 kohm) lowered the
   worst margin at 2.3 V and -40 C to 27 to 31 deg, and the wider XCFF alone gave 27 to
   29 deg at 8.5 to 11 MHz (at 0.5 mA at slow_cold_high and 1 mA at fast_cold_high).
   No converter run was made. A lower crossover also lengthens the refill that a
   phase-1 packet waits for, and at tt, with 50 to 56 deg at 0.5 to 1.5 mA, the issue's
   own runs found 49 to 54 mV.
5. Attempt 2 again, with all 36 squares of the reservoir on VSS and with half of them,
   in a copy of the tree, and `regulate_long` (schematic, comparator extracted) with
   `.option chgtol=1e-15` added to a copy of the deck. At fast_cold_high over 4.35 us: 34.6 mV (all on VSS) and 34.5 mV
   (half), against 62.0 mV for the shipped circuit with the same options, with 250 ns
   windows of 26.7 to 34.1 and 18.9 to 34.5 mV. VTOP - VOUT still swings from 1.12 to
   1.21 V after READY, so the packets are as large as before and reach VOUT at once.
   Efficiency 65.2 and 65.1 % (65.1 % shipped), mean 0.8991 and 0.8999 V. The stress
   figure rose from 1.291 to 1.311 and 1.313 V, above 1.3 V, and VTOP - VOUT peaks at
   1.28 to 1.29 V after READY (1.26 V shipped). The half split at slow_cold_high stopped
   at 3.07 us (36.2 mV over the 1.81 us after READY + 0.5 us). With CI's options the
   half split's `startup` at tt stopped at 0.748 us. Its `startup_zero_load` at tt
   reached its end: VOUT rose to 1.18 V 0.21 us after the disable edge, as the tie
   that joins VTOP to VOUT while EN is low shares the squares' charge with VOUT, and
   after the restart the output
   reached 0.977 V (0.953 V shipped, band 0.95 V); stress 1.282 V. The disable path that
   the plan asks for, which empties VTOP without dumping the reservoir's charge into
   VOUT, was not built.

6. Attempt 5 with every square on VSS (commit 26e96b8, backed out in commit 812fd5d, and
   applied again in commit 57d592a).
   The tie that joined VTOP to VOUT while EN is low is replaced by a disable path. A 200
   um PMOS (XMDD) pulls VTOP into VSS while EN is low, with its gate on a matched PMOS
   diode (XMDR) that stands on VOUT with about 4 uA through rppd to VSS. The pull is
   about 1 mA at first and fades as VTOP nears VOUT. In a limiter-only deck at tt (500
   pF held at 0.9 V through 10 kohm, EN low for 1.5 us) VOUT did not rise at the disable
   edge, and VTOP - VOUT fell from 1.14 V to 0.17 V in 0.5 us and to 81 mV in 1.5 us.
   The replica draws its current from VOUT only while EN is low.

   With CI's options, `regulate_long` at fast_cold_high with the reservoir and the
   disable path alone stopped at 3.40 us. Until then it gave 28.8 to 34.3 mV in every
   250 ns window from READY + 0.5 us (35.1 mV over the whole span), mean 0.900 V. Its
   stress figure was 1.313 V at a phase-2 switch (XMTN of unit 3) at 1.17 us, as VTOP -
   VOUT reached 1.283 V. At the end of the start-up ramp the pass had carried the
   reservoir up with VOUT, and its release met VOUT falling back from 0.936 V. After
   1.25 us the stress figure was 1.262 V. Runs to 1.35 us at fast_cold_high with chgtol
   1e-15, one change each:

   | change | VTOP - VOUT peak | stress | VOUT peak after READY |
   |---|---|---|---|
   | none | 1.283 V | 1.311 V | 0.936 V |
   | half of the squares on VOUT | 1.291 V | 1.313 V | 0.940 V |
   | clamp threshold 20 mV above VLIM (XR40 77 um) | 1.272 V | 1.291 V | 0.961 V |
   | VLIM 1.10 V (XR2 872 um) | 1.237 V | 1.273 V | 0.928 V |

   The lower VLIM went into commit 26e96b8. The clamp at 20 mV pushed the excess into
   VOUT. With the reservoir on VSS `limiter_ac` no longer sees VTOP follow VOUT through
   the bench's 10 ohm, and the crossover at 0.1 mA at fast fell from 2.06 to 1.99 MHz.
   The zero resistor XRZ went from 423 to 435 um (445 um left 45.3 deg at fast), which
   gave 2.04 MHz and 46.2 deg. The limiter's own benches at fast with VLIM 1.10 V and
   XRZ at 445 um (`signoff sim`, schematic) gave a release peak of 1.263 V (1.280 V
   shipped), a sag on the 0 to 3 mA step of 0.312 V (shipped worst 0.303 V, at slow), a
   train sag of 55.7 mV (60.1 mV), 16.8 uA at zero demand (17.2 uA), 1.096 V as the
   lowest VTOP - VOUT of the capability train (1.116 V, limit 1.08 V), and no start into
   the 1 mA sink (note limiter-start-into-load).

   `regulate_long` of commit 26e96b8 (its own options, chgtol 1e-15, `signoff sim`,
   schematic, comparator extracted) at fast_cold_high reached its end: 34.5 mV over the
   4 us window (250 ns windows 26.4 to 34.5 mV), mean 0.8997 V, efficiency 65.0 %,
   stress 1.272 V, in 82,002 points and 9444 s of analysis beside other runs. At tt:
   32.1 mV (250 ns windows 25.0 to 30.1 mV), mean 0.8973 V, 68.1 %, stress 1.231 V. The
   slow, fast and slow_cold_high runs were held back for CI's and did not end.

## Where it stands

Commit 57d592a applies attempt 6 again, with chgtol = 1e-15 in every converter bench, CI's
included (note timestep-collapse-outside-ci). `signoff sim` of `regulate_long` (schematic,
comparator extracted, the converter configuration's options), every run to its end:

| corner | ripple over 4 us | mean | efficiency | stress | circuit |
|---|---|---|---|---|---|
| tt | 32.1 mV | 0.8973 V | 68.1 % | 1.231 V | commit 26e96b8 |
| slow | 38.5 mV | 0.8952 V | 71.0 % | 1.348 V | commit 57d592a |
| fast | 26.6 mV | 0.8983 V | 63.6 % | 1.265 V | commit 57d592a |
| ss, 2.3 V, -40 C | 36.2 mV | 0.8959 V | 65.5 % | 1.332 V | commit 57d592a |
| ff, 2.3 V, -40 C | 34.5 mV | 0.8997 V | 65.0 % | 1.272 V | commit 26e96b8 |

The two commits hold the same circuit. Commit 690e3f0 adds a weak tie from VTOP to VOUT
while EN is low (note limiter-disable-dc-path); it is off while EN is high, so in these
runs it changes only the state before the enable edge, and they were not run again. The
slow and ss runs took 8919 and 8895 s of analysis beside CI's runs. The stress column is
the bench's own largest figure over the whole run, start-up included; the 1.3 V rows are
judged by the CI benches.

So the row holds at every corner run. What the mend costs elsewhere, in the CI run of
commit 690e3f0 against that of commit 812fd5d:

- efficiency at fast 59.93 % against 61.03 %, below the 60 % row;
- the highest output after READY at zero load 0.963 to 0.991 V against 0.948 to
  0.956 V (band 0.95 V): after READY VOUT creeps up with no fires while VTOP - VOUT
  sits at the clamp's threshold (note zero-load-band-high);
- the limiter's own start into a held-down VOUT (note limiter-start-into-load), its sag
  on the 0 to 3 mA step at fast and its train sag at slow.

These stand as pending rows, and the issue stays open until they are back where they
were.

The efficiency at fast, from copies of CI's `regulate` deck at fast (commit 690e3f0, and
commit 812fd5d with chgtol 1e-15), with 0 V sources in series with the pass and the clamp,
over the bench's window (1.01 to 2.01 us), run by hand:

| circuit | efficiency | input current | pass current | clamp current | VTOP - VOUT, mean (min to max) |
|---|---|---|---|---|---|
| reservoir on VOUT (812fd5d) | 62.42 % | 617 uA | 500 uA | 0 | 1.108 V (1.079 to 1.154 V) |
| reservoir on VSS (690e3f0) | 59.93 % | 645 uA | 521 uA | 0 | 1.062 V (1.048 to 1.091 V) |
| the same, clamp threshold 60 mV above VLIM (XR40 231 um) | 60.17 % | 642 uA | 515 uA | 0 | 1.062 V (1.048 to 1.091 V) |

The clamp carries nothing at 1 mA, so the loss is not the clamp feeding VOUT. The pass
carries 21 uA more into VTOP and the rest of the converter draws 7 uA more from VIN.
VTOP - VOUT sits 46 mV lower, since VLIM went from 1.12 to 1.10 V for the stress at the
end of the start-up ramp and VTOP no longer rides on VOUT. That leaves each phase-1
packet about a fifth smaller (VTOP - 2 VOUT of 0.17 V against 0.22 V), so the units
toggle more often for the same current, and each toggle's fixed charges cost more in
all. The clamp threshold 60 mV above VLIM met the row by 0.17 %. Its effect on the
release peak and the stress rows was not run, and it is not in the circuit.