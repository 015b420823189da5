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

## Why a failed step is never recovered

In ngspice's transient loop a time point whose Newton iteration fails is retried with
the step cut by eight, and the retry starts from the last iterate of the failed attempt,
since the predictor is compiled out. SPICE's own device models recompute their starting
voltages from their stored history at the first iteration of a time point, so they step
back from a bad iterate. The kit's MOS and resistor models are OSDI models (PSP 103,
r3_cmc), which ngspice evaluates at the solver's last iterate. Once one attempt
diverges, every retry starts from the diverged point and fails too, down to 2.5e-22 s.
This is read from ngspice's source (its transient loop and its OSDI load), not traced
inside a run.

The first attempt fails where a step crosses a latch node that regenerates. A copy of
`loss` at tt (commit 6523cde, CI options) with every node saved from 410 ns stopped at
428.137 ns, as the unmodified deck does. Its last accepted steps were 110 to 147 ps long.
In each of them the comparator's set-reset inputs CLR and SET rose by 130 to 260 mV, and
the latch nodes of two flip-flops clocked by `sequence_clock` (XU59 and XU64) moved by 80
to 530 mV. The truncation error test holds each charge to reltol times the larger of the
charge itself and chgtol. These nodes carry a few femtofarads, so at the default chgtol
of 1e-14 C their bound is 1e-17 C and the step runs across their regeneration.

## Runs of 2026-12-25

Copies of `signoff sim` decks, run by hand with one thread, ten to twelve side by side.
The rows name the circuit of commit 6523cde, except the last, which is the reservoir on
VSS (commit 26e96b8 without its VLIM and zero-resistor changes).

| run | CI options | change | result |
|---|---|---|---|
| `loss` at tt | stopped at 428.137 ns | `itl4=4` | the same stop |
| `loss` at tt | | `maxord=1` | no stop in 24 CPU-minutes (the stop came after 315 s of analysis), ended by hand |
| `regulate_long` at fast | stopped at 602.873 ns | `itl4=4` | the same stop |
| `regulate_long` at fast | | `maxord=1` | no stop in 22 CPU-minutes (the stop came after 399 s of analysis), ended by hand |
| `regulate` at slow_fast_passives | stopped at 790.716 ns | `maxord=1` | stopped at 428.263 ns |
| `regulate` at fast_hot_low | stopped at 777.751 ns | `chgtol=1e-15` | reached 2.1 us, 28,968 points against 8,500 a microsecond before the stop |
| `loss` at tt, `regulate_long` at fast and slow, `regulate` at slow_fast_passives | stopped at 0.43 to 1.17 us (315 to 902 s) | `chgtol=1e-15` | no stop in 41 CPU-minutes, ended by hand |
| `startup_zero_load` at tt, reservoir on VSS | stopped at 747.519 ns (593 s) | `chgtol=1e-15` | no stop in 50 CPU-minutes, ended by hand |

With chgtol = 1e-15 a quarter of the points of `regulate` at fast_hot_low are shorter
than 20 ps, and the run takes about 60 % more points than with the default. It does not
remove every stop on its own either. In the runs of note ripple-limit-cycle with chgtol =
1e-15, `regulate_long` at slow stopped at 2.13 us, and the half split of attempt 5 at
slow_cold_high stopped at 3.07 us.

## Cost in CI

Commit 26e96b8 set chgtol = 1e-15 for every converter bench (signoff/parts/cells.toml),
together with the reservoir on VSS. Its `.ci/run` on a clean clone was stopped by hand
after 60 minutes, once the first eight converter decks had given their times. The
`.ci/run` of commit 812fd5d, which backs both out, ran its first eight decks with the
same sharing of the machine (10 to 11 runs on the 8 cores, three of them outside CI).

| bench | analysis seconds at tt / slow / fast, chgtol 1e-15 (26e96b8) | the same, CI's options (812fd5d) |
|---|---|---|
| `loadstep` | 2889 / 3028 / 2699 | 1710 / 1757 / 1686 |
| `regulate` | 3285 / 3374 / 3171 | 2011 / 1979 / 1975 |

chgtol = 1e-15 made each deck take 1.6 to 1.7 times as long. With the converter decks
at that rate and the runs in their former order CI came to about 130 to 140 minutes,
against the 120 that a landing has, so commit 812fd5d backed the change out. What
followed is below.

## A cheaper charge tolerance, and the fix taken

Copies of `signoff sim` decks, run by hand to 1.0 to 1.3 us with one thread, nine side
by side (commit d8f7fcf for the shipped circuit, and the reservoir on VSS of commit
26e96b8 with its VLIM and zero-resistor changes for the last rows):

| run | CI's options | chgtol 3e-15 |
|---|---|---|
| `loss` at tt | stopped at 428.137 ns | stopped at 428.316 ns |
| `regulate_long` at fast | stopped at 602.873 ns | reached 1.2 us |
| `regulate` at slow_fast_passives | stopped at 790.716 ns | reached 1.2 us |
| `regulate` at fast_hot_low | stopped at 777.751 ns | reached 1.2 us |
| `startup_zero_load` at tt, reservoir on VSS | reached 1.3 us (520 CPU s) | reached 1.3 us (637 CPU s) |

The cost, `regulate` at tt with the reservoir on VSS, to 1 us in the same batch:

| chgtol | CPU seconds | time points | against CI's options |
|---|---|---|---|
| 1e-14 (the default, CI's options before) | 557 | 8,299 | 1 |
| 3e-15 | 690 | 10,684 | 1.24 |
| 1e-15 | 871 | 13,731 | 1.56 |

chgtol = 3e-15 costs a quarter more but does not pass the stop in `loss`, so it is not
enough. Every converter bench now runs with chgtol = 1e-15 (signoff/parts/cells.toml),
the setting that passed every stop tried here. To pay for it within CI's time, the
zero-load start is a configuration of its own (signoff/zero_load.toml), which CI starts
beside the converter's: inside the converter's configuration signoff started its three
4.1 us runs last, and they ended CI (README, Simulation cost). chgtol = 1e-15 is not
proof against every stop: in note ripple-limit-cycle two runs with it stopped, one of
them `regulate_long` at slow on the shipped circuit of that time.

With chgtol = 1e-15, every whole-converter run of 2026-12-26 reached its end: the 13
converter decks of the CI run of commit 690e3f0 and `regulate_long` at slow, fast and
ss, 2.3 V, -40 C (note ripple-limit-cycle). One run found no operating point at all,
which chgtol does not touch: `startup_zero_load` at slow before the weak tie of note
limiter-disable-dc-path.
