# Limiter loop opened at the sense input

`limiter_ac` opened the loop between the sense node XS and the amplifier input. The clamp driver and the sag detector read XS on the sense side, so any part of the loop through them was left closed, and a helper acting at balance would not have shown in the margin.

The core now takes the sensed VTOP on a port of its own (VTS), which feeds the string, its speed-up capacitor and everything that reads them. The limiter ties VTS to VTOP, and the testbench opens the loop between VTOP and VTS.

| corner | pm_deg, amplifier input | pm_deg, VTS | fc at 0.1 mA, amplifier input | fc at 0.1 mA, VTS |
|---|---|---|---|---|
| tt | 53.4 | 50.3 | 2.66 MHz | 2.46 MHz |
| slow | | 69.6 | | 2.50 MHz |
| fast | | 45.9 | | 2.06 MHz |

These are `signoff sim` runs of `limiter_ac` on the schematic, before and after the change, with the same circuit. The lower figures at VTS come from the paths the old break left closed. Both rows are still met at every corner, with little margin at fast.
