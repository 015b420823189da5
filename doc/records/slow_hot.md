# Output capability at slow transistors and 105 C

Written by scripts/record_runs.py from `signoff sim` runs of commit 8226232 on 2026-12-24.

| run | settings | figures | rows | CPU min | exit |
|---|---|---|---|---|---|
| regulate at slow_hot | corner as locked | vout_avg_v = 0.89875, ripple_mv = 15.497, eff_pct = 70.74, vstress_max_v = 1.232, ls_hold_ns = 0 | main_tt: met on the schematic: 0.898751 V (at least 0.88, at most 0.92) at slow_hot<br>vout_avg: met on the schematic: 0.898751 V (at least 0.88, at most 0.92) at slow_hot<br>ripple: met on the schematic: 15.4967 mV (at most 50) at slow_hot<br>efficiency: met on the schematic: 70.7404 % (at least 60) at slow_hot<br>stress_regulate: met on the schematic: 1.23197 V (at most 1.3) at slow_hot<br>efficiency_stretch: missed on the schematic: 70.7404 % (at least 75) at slow_hot | 13.4 | 0 |
| regulate at slow_hot | rload=677 | none | main_tt: missed on the schematic: 0.848705 V (at least 0.88, at most 0.92) at slow_hot rload=677.0<br>vout_avg: missed on the schematic: 0.848705 V (at least 0.88, at most 0.92) at slow_hot rload=677.0<br>ripple: met on the schematic: 13.5432 mV (at most 50) at slow_hot rload=677.0<br>efficiency: met on the schematic: 68.7641 % (at least 60) at slow_hot rload=677.0<br>stress_regulate: met on the schematic: 1.23197 V (at most 1.3) at slow_hot rload=677.0<br>efficiency_stretch: missed on the schematic: 68.7641 % (at least 75) at slow_hot rload=677.0 | 13.6 | 1 |
| regulate at slow | rload=677 | none | main_tt: met on the schematic: 0.891025 V (at least 0.88, at most 0.92) at slow rload=677.0<br>vout_avg: met on the schematic: 0.891025 V (at least 0.88, at most 0.92) at slow rload=677.0<br>ripple: met on the schematic: 11.2166 mV (at most 50) at slow rload=677.0<br>efficiency: met on the schematic: 71.5374 % (at least 60) at slow rload=677.0<br>stress_regulate: missed on the schematic: 1.40057 V (at most 1.3) at slow rload=677.0<br>efficiency_stretch: missed on the schematic: 71.5374 % (at least 75) at slow rload=677.0 | 15.0 | 1 |
