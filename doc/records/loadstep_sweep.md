# Load step instant

Written by scripts/record_runs.py from `signoff sim` runs of commit 8226232 on 2026-12-24. Steps at four phases of the clock (0, 3.1, 6.3 and 9.4 ns after a rising edge) at two instants 100 ns apart, so at two round-robin positions; the CI bench runs the worst.

| run | settings | figures | rows | CPU min | exit |
|---|---|---|---|---|---|
| loadstep at tt | tstep=1.802u | none | undershoot: met on the schematic: 26.2483 mV (at most 60) at tt tstep=1.802u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.802u | 12.0 | 0 |
| loadstep at tt | tstep=1.80513u | none | undershoot: met on the schematic: 26.1269 mV (at most 60) at tt tstep=1.80513u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.80513u | 11.7 | 0 |
| loadstep at tt | tstep=1.80825u | none | undershoot: not measured: 1 of 1 runs gave no value: at tt tstep=1.80825u, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.81543e-06, timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; see build/records/loadstep_tt_tstep1.80825u/spec/loadstep/tt_tstep_1.80825u/run.log<br>stress_loadstep: not measured: 1 of 1 runs gave no value: at tt tstep=1.80825u, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.81543e-06, timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; see build/records/loadstep_tt_tstep1.80825u/spec/loadstep/tt_tstep_1.80825u/run.log<br>loadstep tt tstep=1.80825u: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.81543e-06, timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; see build/records/loadstep_tt_tstep1.80825u/spec/loadstep/tt_tstep_1.80825u/run.log<br>row undershoot, not measured: 1 of 1 runs gave no value: at tt tstep=1.80825u, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.81543e-06, timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; see build/records/loadstep_tt_tstep1.80825u/spec/loadstep/tt_tstep_1.80825u/run.log<br>row stress_loadstep, not measured: 1 of 1 runs gave no value: at tt tstep=1.80825u, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.81543e-06, timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; see build/records/loadstep_tt_tstep1.80825u/spec/loadstep/tt_tstep_1.80825u/run.log | 9.0 | 1 |
| loadstep at tt | tstep=1.81138u | none | undershoot: met on the schematic: 26.0723 mV (at most 60) at tt tstep=1.81138u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.81138u | 11.8 | 0 |
| loadstep at tt | tstep=1.902u | none | undershoot: met on the schematic: 35.316 mV (at most 60) at tt tstep=1.902u<br>stress_loadstep: met on the schematic: 1.25269 V (at most 1.3) at tt tstep=1.902u | 11.2 | 0 |
| loadstep at tt | tstep=1.90513u | none | undershoot: met on the schematic: 46.589 mV (at most 60) at tt tstep=1.90513u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.90513u | 11.2 | 0 |
| loadstep at tt | tstep=1.90825u | none | undershoot: met on the schematic: 43.1604 mV (at most 60) at tt tstep=1.90825u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.90825u | 11.2 | 0 |
| loadstep at tt | tstep=1.91138u | none | undershoot: met on the schematic: 39.7235 mV (at most 60) at tt tstep=1.91138u<br>stress_loadstep: met on the schematic: 1.24985 V (at most 1.3) at tt tstep=1.91138u | 11.4 | 0 |
