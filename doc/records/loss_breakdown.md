# Input-current breakdown at 1 mA

Written by `python3 -m meas.loss` from a copy of the `signoff sim` deck of the loss bench at tt, commit 8226232, run by hand with `.option chgtol=1e-15` and a 0.5 ns step cap, since `make loss-breakdown` with the CI options stopped at 0.428 us (note timestep-collapse-outside-ci). Means over the regulate window
(0.5 us after READY, 2 us long), from an ammeter on every block's VIN, VCTL and VTOP
pin (build/whetcap_metered.spice, written by scripts/meter_netlist.py).

| item | uA from VIN |
|---|---|
| half the output current (ideal 2:1) | 499.6 |
| power stage and shifters on VTOP beyond that | 16.9 |
| limiter's own current | 35.4 |
| control supply, stage and bleed | 17.2 |
| VCTL to the comparator | 17.0 |
| VCTL to the logic | 11.5 |
| VCTL to the clock generators | 2.6 |
| VCTL to the power stage | 4.3 |
| VCTL to the level shifters | 0.0 |
| VCTL not accounted for | 0.0 |
| bias | 1.2 |
| shunt | 0.6 |
| input decoupling | 0.0 |
| VIN not accounted for | 0.0 |

Input current 606.6 uA, output current 999.2 uA, efficiency 67.3 %. The VCTL rows are part of the control supply's VIN current.
