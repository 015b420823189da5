# Load step at slow transistors and 105 C

Written by scripts/record_runs.py from `signoff sim` runs of commit 6e333b7 on 2026-12-26. The CI bench loadstep at ss, 2.1 V, 105 C with the slow corner's passives (long/whetcap_long.toml, row undershoot_slow_hot).

| run | settings | figures | rows | CPU min | exit |
|---|---|---|---|---|---|
| loadstep at slow_hot | corner as locked | undershoot_mv = 68.058, vstress_max_v = 1.2376, ls_hold_ns = 0 | undershoot: missed on the schematic: 68.058 mV (at most 60) at slow_hot<br>stress_loadstep: met on the schematic: 1.23758 V (at most 1.3) at slow_hot<br>undershoot_slow_hot: missed on the schematic: 68.058 mV (at most 60) at slow_hot | 24.4 | 1 |
