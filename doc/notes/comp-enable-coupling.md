# Offset after calibration from the switch enables

`signoff sim signoff/comparator.toml comp_offset --corner tt --samples 2` on the drawn
comparator gave 2.6 and 3.2 mV of offset after calibration against 2 mV. In both
samples the search ended 6.1 mV from code 32 while the offset before calibration was
8.7 and 9.3 mV, so about 2.6 mV was invisible to calibration.

The extracted netlist showed ENI coupled 0.83 fF into GP and 0.10 fF into GN, and ENR
0.62 fF into GP and 0.13 fF into GN, because each enable had a single trunk on P's side.
ENI falls as the switches open, so it kicks GP alone in every comparison. During
calibration ENI stays low and ENR switches instead, so the kick differs between
calibration and operation.

ENI, ENIB, ENR and ENRB now have a trunk on each side of the axis, and GP and GN both
carry 17.4 fF. The same run then gave 0.70 and 0.89 mV after calibration. The enables
carry 43 to 56 fF each, from their 1 and 2 um inverters.

## Still open

The whole run, `signoff run signoff/comparator.toml` at commit 8dc924f, met the row at
slow (12 samples, 0.33 to 1.45 mV) and missed it at tt (0.33 to 3.0 mV, samples 4 and 6
outside) and at fast (0.05 to 6.0 mV, 5 samples outside). The offsets left after
calibration are nearly all positive, and at fast four samples kept code 32 with 2.3 to
6.0 mV of offset, so calibration sees a smaller offset than normal operation does.

Fast sample 6 rerun with INN fed from 1 kohm and 1 pF in place of 100 kohm and 0.5 pF
gave 3.9 mV in place of 6.0 mV, again at code 32. About 2 mV is thus the kickback on
the divider tap, which calibration cannot see because INN is not sampled while CAL is
high. The rest is not explained yet. The extracted netlist still has small unequal
couplings that only one mode sees, ENI into GP and GN (0.23 and 0.14 fF) and ENRB into
GP and GN (0.18 and 0.10 fF).
