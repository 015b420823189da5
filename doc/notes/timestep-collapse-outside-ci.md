# Time-step collapse in the runs outside CI

The records run on 2026-12-24 at commit 8226232 (`make crossings`, `make slow-hot`,
`make loadstep-sweep`, `make startup-scrambled`, `make loss-breakdown`, with the solver
options of CI: Gear, KLU, default reltol and trtol, 0.2 ns step cap) stopped with
"Timestep too small ... trouble with node vin_l" in 6 of their 17 whole-converter runs:

| run | stopped at |
|---|---|
| `regulate` at fast_hot_low (ff, 2.1 V, 105 C) | 0.778 us |
| `regulate` at slow_fast_passives | 0.791 us |
| `regulate` at fast_slow_passives | 1.465 us |
| `loadstep` at tt, step at 1.80825 us | 1.815 us |
| `startup_scrambled` at tt | 2.491 us |
| `loss` at tt (the metered netlist) | 0.428 us |

`regulate` at slow_cold_high and at slow_hot (900 and 677 ohm), `regulate` at slow with
677 ohm and seven of the eight `loadstep` instants reached their end. A `signoff sim` of
`loadstep` at slow with the step at 1.90513 us, the sweep's worst instant at tt, stopped
at 1.290 us, before its step, where the CI bench (step at 1.802 us) reaches its end: the
step instant moves the breakpoints, so the time steps differ from the start. Which run
stops is therefore a matter of where the steps happen to fall, and CI's runs pass
because their decks, netlists and machine are the same each time (note
timestep-latch-outputs, on the sorted capacitors).

## What was tried (copies of the decks in /tmp, run by hand)

| run | change | result |
|---|---|---|
| `regulate` tt, 0.5 ns cap | `.option itl4=100` | the same stop at 640.654 ns |
| `regulate` tt, 0.5 ns cap | `.option cshunt=1e-16` (943 nodes) | stopped at 492 ns |
| `regulate` tt, 0.5 and 1 ns caps | `.option cshunt=1e-15` | reached 0.8 us |
| `regulate` slow, 0.5 ns cap | `.option cshunt=1e-15` | stopped at 341 ns |
| `loadstep` tt at 1.80825 us, 0.2 ns cap | `.option cshunt=1e-15` | stopped at 328 ns |
| `regulate` tt, 0.5 ns cap | `.option chgtol=1e-15` | reached 1 us |
| `regulate` slow_fast_passives, 0.5 ns cap | `.option chgtol=1e-15` | stopped at 41.8 ns |
| the same | and 50 ohm across the bench's 1 nH | reached 0.2 us |
| `regulate` slow_fast_passives, CI options | 50 ohm across the 1 nH | reached 1 us (stopped at 0.791 us without) |
| `regulate` fast_hot_low, CI options | 50 ohm across the 1 nH | the same stop at 0.778 us |
| `regulate` fast_hot_low, CI options | the 1 nH replaced by a 0 V source | the same stop at 0.778 us |
| `regulate` fast_hot_low, CI options | `.option gmin=1e-10` | the same stop at 0.778 us |
| `regulate` fast_hot_low, CI options | `.option maxord=1` (backward Euler) | reached 0.9 us |
| `regulate` fast_hot_low, 0.5 ns cap | `.option chgtol=1e-15` | reached 2.1 us |
| `loss` at tt, 0.5 ns cap | `.option chgtol=1e-15` | reached 3.2 us (doc/records/loss_breakdown.md) |
| `regulate` fast_slow_passives, 0.5 ns cap | `.option chgtol=1e-15` | reached 2.1 us |
| `loadstep` tt at 1.80825 us, 0.5 ns cap | `.option chgtol=1e-15` | reached 2.3 us |

The bench's inductor is not involved: with it shorted the run stops at the same instant
to the picosecond, and node vin_l is only where the last error was largest. In the last
accepted step of that run (777.58 to 777.75 ns, 0.75 ns after a rising clock edge at
fast) the comparator's outputs fell 0.15 to 0.23 V and the set-reset inputs CLR and SET
rose 0.34 and 0.11 V: the latch and its output stage resolved within one step.

Figures of the runs that reached their end with chgtol = 1e-15 and a 0.5 ns cap (posted
with `python3 -m meas.post`, by hand, not records): `regulate` at fast_hot_low 0.8985 V,
33.1 mV, 68.1 %, stress 1.266 V; at fast_slow_passives 0.8968 V, 30.0 mV, 64.3 %,
1.266 V; `loadstep` at tt with the step at 1.80825 us 26.0 mV, 1.261 V.

No solver option or bench change tried moves every stop; each moves some stops and makes
others. More Newton iterations do not help, so the first rejected step is followed by
retries that fail at every size down to 1e-22 s. A stop at 41.8 ns, 2.3 ns after a
rising clock edge, again falls while the comparator resolves. Backward Euler passing the fast_hot_low stop is one case, not yet run on the others or
costed. The mend that finding 10 asks for, in the circuit, is not found yet; the item stays open in `signoff/pending`
(`timestep_collapse`), and the records name every run that stopped.
