# whetcap datasheet

whetcap is a step-down switched-capacitor converter for an always-on core domain. It
delivers 0.9 V at up to 1 mA from a 2.1 to 2.3 V supply over -40 to 105 C and needs no
external parts. Four interleaved series-parallel units of two 40 pF MIM cells run in the
1/2 ratio from a limited top rail VTOP. A clocked comparator compares the divided output
with the reference on every rising clock edge and fires the next unit in round-robin order
when the output is low. The comparator cancels its own offset at enable with a 6-bit
capacitive trim set by a SAR search.

This is a first cut on transistors. Every figure here is a schematic simulation of the
whole converter, with the control logic as the kit's standard-cell transistors. No layout
exists yet, and several rows of the specification are not met (see Limitations).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VIN | supply | 2.1 to 2.3 V | input supply; only sg13_hv devices and passives touch it |
| VSS | supply | 0 V | ground |
| VOUT | output | 0.9 V | regulated output, 500 pF on chip |
| CLK | input | 1.08 to 1.26 V | 80 MHz clock |
| EN | input | 1.08 to 1.26 V | enable; low ties VTOP to VOUT and holds the logic in reset |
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

When EN rises, the bias and the control supply VCTL come up within about 200 ns and the
supply-good signal releases the logic from reset. The top-rail limiter raises VTOP to
VOUT + VLIM with a soft start. The logic then waits 24 clocks, toggles units 1 and 3 so that
the units sit in alternate phases, and calibrates the comparator with both inputs shorted to
VREF. READY rises when the trim code is set, about 33 clocks after reset release, and
regulation starts. When EN falls, every unit returns to phase 2 and VTOP is tied to VOUT.

## Electrical characteristics

The figures are in the results table of the README, which is written from the last
`signoff run` and names it. The curves below come from the `regulate` bench at tt, a
schematic simulation run with `signoff sim` on the circuits of commit 55efd23.

![VOUT, VTOP and READY in the regulate bench at tt](img/regulate_tt.png)

The picture is written by `scripts/plot_run.py` from the raw file of that run.

## Limitations

- The converter does not start into its full load. With VOUT held at 0 V by the load,
  the limiter sees no error and VTOP stays at ground.
- The thin-oxide stress limit of 1.3 V is exceeded by the standard cells' floating stack
  nodes, which rise about a quarter of VCTL above it.
- At zero load the limiter refills its reservoir through VOUT after a sag, so VOUT rises
  above the set point and stays there until the divider drains it.
- The trim is set once at enable. A part that warms by 145 C after enable loses part of its
  offset correction.
- 1/3 mode is not built.

The full list, with figures, is `signoff/pending`.
