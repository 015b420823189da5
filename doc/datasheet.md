# whetcap datasheet

whetcap is a step-down switched-capacitor converter for an always-on core domain. It
delivers 0.9 V at up to 1 mA from a 2.1 to 2.3 V supply over -40 to 105 C and needs no
external parts. Four interleaved series-parallel units of two 40 pF MIM cells run in the
1/2 ratio from a limited top rail VTOP. A clocked comparator compares the divided output
with the reference on every rising clock edge and fires the next unit in round-robin order
when the output is low. The comparator cancels its own offset at enable with a 6-bit
capacitive trim set by a SAR search.

This is the second cut on transistors. Every figure here is a simulation of the whole
converter with the control logic as the kit's standard-cell transistors and the drawn
comparator as its extracted netlist (capacitance only); the other blocks are schematics
with estimated wire loads. Several rows of the specification are not met (see
Limitations).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VIN | supply | 2.1 to 2.3 V | input supply; only sg13_hv devices and passives touch it |
| VSS | supply | 0 V | ground |
| VOUT | output | 0.9 V | regulated output, 500 pF on chip |
| CLK | input | 1.08 to 1.26 V | 80 MHz clock |
| EN | input | 1.08 to 1.26 V | enable; low pulls VTOP down to VOUT and holds the logic in reset. Hold it low until VIN is within 2.1 to 2.3 V |
| VREF | input | 0.600 V | reference, 1 pF on chip |
| MODE13 | input | 1.08 to 1.26 V | 1/3 mode select; not built, keep it low |
| READY | output | VCTL | high once calibration is done and regulation runs |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 2.1 | 2.2 | 2.3 | V |
| temperature | -40 | 27 | 105 | C |
| clock frequency | | 80 | | MHz |
| VREF | | 0.600 | | V |
| load current | 0 | | 1 | mA |

## Start-up

When EN rises, the bias and the control supply VCTL (0.95 V) come up and the
supply-good signal PG releases the logic from reset 320 to 500 ns later. The top-rail
limiter raises VTOP to VOUT + VLIM with a soft start, and the start-up shunt sinks the
charge that this pushes into VOUT, holding VOUT below the set point. The logic waits 24
clocks, precharges every flying capacitor in phase 1, waits ten clocks while the limiter
refills its reservoir, and calibrates the comparator with both inputs shorted to VREF.
It then releases units 1 and 3 to phase 2, so that the units sit in alternate phases,
and raises READY about 41 clocks after reset release. READY turns the shunt off and
regulation starts. When EN falls, every unit returns to phase 2 and the limiter's disable path pulls VTOP
down to VOUT, taking the reservoir's charge to VSS.

The start-up time runs from the EN edge until READY is high and the output, averaged over
100 ns (eight clocks), stays within 2 % of 0.9 V (0.882 to 0.918 V). The band applies to
the averaged output, because the instantaneous output leaves it on ripple troughs.

EN must stay low until VIN is within 2.1 to 2.3 V. With EN already high during a fast
supply ramp, the supply-good latch is set before VCTL is up and the start fails.

## Electrical characteristics

The figures are in the results table of the README, which is written from the last
`signoff run` and names it. The curves below come from the `regulate` bench at tt in
the CI run of commit 14003e2 (`.ci/run` on a clean clone), with the comparator extracted
from its layout and the logic's cells extracted from the kit's layout. The mean, the
ripple and the efficiency are taken from 1.01 to 2.01 us, 0.5 us after READY. That
window holds about eight of the loop's bursts; the ripple over 4 us is under
Limitations.

![VOUT, VTOP and READY in the regulate bench at tt](img/regulate_tt.png)

The picture is written by `scripts/plot_run.py` from the raw file of that run.

## Layout

The comparator with its trim array is drawn by layout/comparator.tcl in Magic: the input
pair in a common-centroid row with dummies at both ends, the two trim arrays mirrored
about the pair's axis, and the hold capacitors on both sides. It measures 15669 um2.

![The drawn comparator](img/comparator_layout.png)

## Limitations

The figures below are from the CI runs of commits 14003e2, 7caec96 and 15b858a (`.ci/run`
on a clean clone, the same figures but for `comp_cal`'s, which are from 15b858a), with
the comparator extracted from its layout, the logic's cells extracted from the kit's
layout (in `comp_cal` its gate netlist in Icarus) and the other blocks simulated from
their SPICE netlists.

- The zero-load input current is far above 40 uA. The drawn comparator draws 36 to 43 uA
  from VCTL at 80 MHz (`comp_trim`: 38.95 / 36.46 / 43.35 uA at tt / slow / fast), and
  the control supply and the limiter 16.9 and 16.6 uA at tt (`vctl_load`, `limiter_tran`).
  `idle` printed no figure: no fire fell in its window.
- The comparator's offset after calibration (`comp_cal`) is within 2 mV in every sample
  at slow and in 11 of 12 at tt (2.71 mV in the twelfth), but exceeds it in 6 of 12
  samples at fast (largest 3.71 mV): the largest trim step is 2.4 mV at fast, and the
  evaluation kick on the divider tap is not seen by the calibration.
- At zero load the output reaches 0.956 V at fast (0.953 V at tt), above the 0.95 V band:
  the last fire after READY leaves it one packet above the set point.
- The regulation loop can settle into a limit cycle of bursts that begin with a
  phase-1 toggle, whose packet reaches VOUT only as the limiter refills VTOP. Over 4 us
  of `regulate_long` from an enable edge at 1 mA the ripple is 52.5 mV at ss and
  62.0 mV at ff, both at 2.3 V and -40 C, above 50 mV (`signoff sim` at commit 16bf1a2;
  note ripple-limit-cycle). The pattern is not confined to 2.3 V and -40 C. It reaches
  about 50 mV at tt as well (49 to 54 mV in reported runs from an enable edge with a
  1 mA sink). The tt run of `regulate_long` at commit 16bf1a2 stopped at 2.50 us, after
  44 mV in its first 250 ns window. The 1 us window of `regulate` does not show it.
  With the reservoir on VSS (attempt 6 of that note, commit 26e96b8, not shipped) the
  same bench gave 34.5 mV at ff, 2.3 V, -40 C and 32.1 mV at tt (`signoff sim`,
  schematic, comparator extracted, with chgtol 1e-15, which CI does not use).
- The comparator decides in 3.46 ns at slow, against 3 ns planned.
- The limiter's release peak (1.20 to 1.26 V) and its sag on a train of packets exceed
  their budgets, and it draws 16 to 17 uA at zero demand. On its own, with VOUT held near
  0 V by the load, it does not start within 0.5 us: 2.14 us at tt and no start into a
  1 mA sink at fast (`limiter_start`; note limiter-start-into-load). In the converter the
  units' precharge lifts VOUT.
- At slow the logic's two-high stacks are kicked past the thin-oxide rating before
  READY: 1.40 V at the clock gate's stack in `regulate` and `loadstep`, 1.33 V in an
  XNOR cell in `startup`.
- Outside the locked corners (records of 2026-12-24, commit 8226232, doc/records/): at
  ss and 105 C the output averages 0.849 V with 677 ohm (1.3 mA at 0.88 V), below
  0.88 V; at ss, -40 C and 2.3 V the efficiency is 54.5 %; a start from scrambled
  flip-flop states put 1.6 V on a flying inverter before PG.
- The simulations of the whole converter stop with "Timestep too small" in about one run
  in three outside CI (note timestep-collapse-outside-ci); the figures here come from
  runs that reached their end.
- The trim is set once at enable. A part that warms by 145 C after enable loses part of
  its offset correction.
- 1/3 mode is not built.

The full list, with figures, is `signoff/pending`.
