# Load step at slow transistors and 105 C

`loadstep` at ss, 2.1 V, 105 C with the slow corner's passives (`make loadstep-slow-hot`,
row `undershoot_slow_hot` of long/whetcap_long.toml) gave 68.1 mV against 60 mV at
commit 6e333b7 (doc/records/loadstep_slow_hot.md). At tt, slow and fast the same deck
gives 17 to 24 mV.

## Cause

The limiter holds VTOP - VOUT at VLIM. With the reservoir from VTOP to VSS, VTOP stands
still while VOUT moves, so a fall of VOUT reads to the limiter as VTOP - VOUT too high,
and it throttles its pass just as every unit starts to fire. In a copy of the deck with
the limiter's nodes written, the pass gate G rose from 1.561 to 1.648 V in the first
50 ns after the step and the VIN current fell from 0.104 to 0.066 mA, while VTOP sagged
from 2.018 to 1.870 V over 200 ns. The current reached 0.51 mA only 200 ns after the
step, once the sag detector had pulled the integrator down, and the output kept falling
for 311 ns. At ss, 105 C and 2.1 V the pass has the least gate drive and about 80 mV
from VIN to VTOP, so its recovery is slowest there. With the reservoir across VTOP and
VOUT, VTOP followed VOUT down and the limiter saw no such error.
