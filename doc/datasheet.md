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
| EN | input | 1.08 to 1.26 V | enable; low pulls VTOP down to VOUT and holds the logic in reset. Hold EN low until VIN has been within 2.1 to 2.3 V for at least 0.5 us |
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
the averaged output, because the instantaneous output leaves it on ripple troughs. The start-up time
holds into a resistive load (900 ohm). A load that draws much of its current while VOUT
is still near 0 V (a current sink rather than a resistor) can hold VOUT low past READY,
and at fast after a fast supply ramp such a start takes longer than 2 us.

Hold EN low until VIN has been within 2.1 to 2.3 V for at least 0.5 us. With EN high
during a fast supply ramp, or raised sooner after one, the supply-good latch is set
before VCTL is up and the start fails.

## Electrical characteristics

The figures are in the results table of the README, which is written from the last
`signoff run` and names it. The curves below come from the `regulate` bench at tt in
the CI run of commit 690e3f0 (`.ci/run` on a clean clone), with the comparator extracted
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

The figures below are from the CI run of commit 690e3f0 (`.ci/run` on a clean clone),
unless an item names another run, with the comparator extracted from its layout, the
logic's cells extracted from the kit's layout (in `comp_cal` its gate netlist in Icarus)
and the other blocks simulated from their SPICE netlists.

- The zero-load input current is far above 40 uA. The drawn comparator draws 36 to 43 uA
  from VCTL at 80 MHz (`comp_trim`: 38.91 / 36.48 / 43.32 uA at tt / slow / fast), and
  the control supply and the limiter 16.8 and 16.1 uA at tt (`vctl_load`, `limiter_tran`).
  `idle` printed no figure: no fire fell in its window.
- The comparator's offset after calibration (`comp_cal`) is within 2 mV in every sample
  at slow and in 10 of 12 at tt (2.21 and 2.71 mV in the others), but exceeds it in 6 of
  12 samples at fast (largest 3.71 mV): the largest trim step is 2.4 mV at fast, and the
  evaluation kick on the divider tap is not seen by the calibration.
- At zero load the output reaches 0.991 V at tt (0.963 V at fast), above the 0.95 V band:
  after READY it creeps up with no fires while VTOP - VOUT sits at the clamp's threshold
  (note zero-load-band-high).
- Over 4 us of regulation from an enable edge at 1 mA (`regulate_long`, `signoff sim`,
  schematic, comparator extracted) the ripple is 26.6 to 38.5 mV at tt, slow, fast and
  at ss and ff with 2.3 V and -40 C (note ripple-limit-cycle, Where it stands). The
  reservoir on VSS that holds it there costs efficiency at fast (59.93 %, below 60 %)
  and leaves the output at zero load up to 0.991 V after READY.
- The comparator decides in 3.46 ns at slow, against 3 ns planned.
- A 0.1 to 1 mA load step at ss, 2.1 V and 105 C undershoots by 68.1 mV, against 60 mV
  (`loadstep` at that corner, `make loadstep-slow-hot`, commit 6e333b7, schematic with the
  comparator extracted; 17 to 24 mV at tt, slow and fast in the CI run of commit 87fae5d): the reservoir on VSS holds VTOP while VOUT falls, and the limiter
  throttles its pass until VTOP has sagged (note loadstep-slow-hot).
- The limiter's release peak (1.20 to 1.26 V) and its sag on a train of packets exceed
  their budgets, and it draws 16 to 17 uA at zero demand. On its own, with VOUT held near
  0 V by the load, it does not start within 0.5 us: 2.14 us at tt and no start into a
  1 mA sink at fast (`limiter_start`; note limiter-start-into-load). In the converter the
  units' precharge lifts VOUT into a resistive load, but not always into a current sink
  (at fast after a fast supply ramp).
- At slow the logic's two-high stacks are kicked past the thin-oxide rating before
  READY: 1.52 V in a NOR2 cell in `regulate` and `loadstep`, 1.34 V in `startup`. With
  the former solver options the same benches gave 1.40 and 1.33 V; the tighter time step
  resolves the kick (a copy of the `regulate` deck at slow of commit 812fd5d, before the
  reservoir moved, comparator extracted, gives 1.515 V with chgtol 1e-15, run by hand).
- Outside the locked corners (records of 2026-12-24, commit 8226232, doc/records/): at
  ss and 105 C the output averages 0.849 V with 677 ohm (1.3 mA at 0.88 V), below
  0.88 V; at ss, -40 C and 2.3 V the efficiency is 54.5 %; a start from scrambled
  flip-flop states put 1.6 V on a flying inverter before PG.
- The records of doc/records/ were made with the former solver options, under which
  about one whole-converter run in three stopped with "Timestep too small". Every
  converter bench now runs with chgtol 1e-15, which passed every stop tried again but is
  not proof against all (note timestep-collapse-outside-ci); the figures here come from
  runs that reached their end.
- The trim is set once at enable. A part that warms by 145 C after enable loses part of
  its offset correction.
- 1/3 mode is not built.

The full list, with figures, is `signoff/pending`.
