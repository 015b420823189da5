# whetcap

whetcap is an integrated step-down switched-capacitor converter in IHP SG13G2. It powers
a microcontroller's always-on core domain with 0.9 V at 1 mA from a 2.1 to 2.3 V supply,
from -40 to 105 C, with no external parts. Four interleaved series-parallel units of two
40 pF MIM cells each run in the 1/2 ratio from a limited top rail VTOP, and a clocked
comparator with a 6-bit offset trim fires one unit a clock when the output is low. The
middle switch of each cell is driven by a flying inverter whose rails are the upper
capacitor's plates, so no thin-oxide device sees more than about half the input.

```
 VIN ──┬──────────────┬──────────────┬────────────────┬───────────────┐
       │              │              │                │               │
     bias ──IB──►  vctl ──VCTL,PG──► │             limiter ◄── VREF   shunt ◄── FB, VREF,
                      ▲ VREF         │                │               │  EN, READY
                      │              │                │ VTOP = min(VIN, VOUT + 1.13 V)
 CLK ──► comparator ◄─┼── FB ◄── divider ◄── VOUT     │   300 pF to VOUT
  EN  ─►   │ DEC      │                   ▲           ▼               ▼ sinks VOUT
 VREF ─►   ▼          │                   │     ┌───────────┐           until READY
          ctrl ──S0..S3, PRE──► noc x4 ──P1/P2──┤ ls_up x8  ├──P1H/P2H──┐
           │   ──T0..T5, CAL──► comparator      └───────────┘           ▼
           └──► READY                            sc_unit x4 (2 sc_cell each)
                                                  │ phase 1: C from VTOP to VOUT
                                                  │ phase 2: C across VOUT
                                                  └──► VOUT ── 500 pF ── load
```

## Results

Every figure below is from `signoff run`, with the comparator extracted from its drawn
layout and the logic's cells extracted from the kit's layout (in `comp_cal` the logic
runs as its gate netlist in Icarus, note ci-over-time); the other blocks are
simulated from their SPICE netlists, so signoff labels the converter's rows "on the
schematic". The corners are those of the specification (tt: 2.2 V, 27 C; slow: ss, 2.1 V, -40 C; fast: ff,
2.3 V, 105 C). Worst is the value at the corner named under Where. A row that is not met
stands in `signoff/pending` with its reason.

<!-- results: written by scripts/readme_results.py from a signoff run; do not edit -->
From the CI run of commit 87fae5d (`.ci/run` on a clean clone, 2026-12-26), converter and zero-load configurations.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: output mean within 20 mV of 0.9 V at 1 mA | at least 0.88, at most 0.92 | 0.89518 | V | tt | 0.89518 | 0.89518 | met on the schematic |
| Output voltage averaged over the ripple, within 20 mV of 0.9 V at 1 mA (main function at every corner) | at least 0.88, at most 0.92 | 0.89321 | V | slow | 0.89321 | 0.89518 | met on the schematic |
| Output ripple, peak to peak, at 1 mA | at most 50 | 32.311 | mV | slow | 12.885 | 32.311 | met on the schematic |
| Efficiency at 0.9 V and 1 mA, all input current counted | at least 60 | 59.931 | % | fast | 59.931 | 69.031 | missed on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device while regulating at 1 mA | at most 1.3 | 1.5247 | V | slow | 1.2494 | 1.5247 | missed on the schematic |
| Undershoot below the pre-step minimum, 0.1 to 1 mA load step with a 10 ns edge | at most 60 | 24.03 | mV | tt | 17.293 | 24.03 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device through the load step | at most 1.3 | 1.5246 | V | slow | 1.2475 | 1.5246 | missed on the schematic |
| From enable to calibration done and output within 2% of 0.9 V, at 1 mA | at most 2 | 1.0018 | us | fast | 0.95577 | 1.0018 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device from enable through start-up, disable and restart | at most 1.3 | 1.3405 | V | slow | 1.2589 | 1.3405 | missed on the schematic |
| Input current at zero load, regulating | at most 40 |  | uA |  |  |  | not measured |
| Comparator offset after calibration, referred to its input, every sample of a fixed-seed mismatch run | at most 2 | 3.71 | mV | fast sample 11 | 0.21 | 3.71 | missed on the schematic |
| Comparator offset before calibration (reported, no limit) | no limit | 3.993 | mV | tt sample 1 | 0.693 | 10.593 | measured on the schematic (stretch) |
| Phase margin of the top-rail limiter loop, worst over its load range | at least 45 | 46.203 | deg | fast | 46.203 | 55.335 | met on the schematic |
| The self-biased reference leaves its zero-current state from an all-zero start (1 = started) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model mean output error against the transistors' at the same corner | at most 5 |  | mV |  |  |  | not measured |
| Self-checking bench of the control logic around its reference model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the self-checking bench | at least 1 | 1.6156e+05 |  | tt | 1.6156e+05 | 1.6156e+05 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs checked by the reset test | at least 1 | 6435 |  | tt | 6435 | 6435 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 0.308 | ns | tt | 0.308 | 0.308 | met |
| Worst hold slack at the slow corner, 5% derate | at least 0 | 0.391 | ns | tt | 0.391 | 0.391 | met |
| Worst setup slack at the fast corner, 5% derate | at least 0 | 1.312 | ns | tt | 1.312 | 1.312 | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.16 | ns | tt | 0.16 | 0.16 | met |
| Efficiency at typical and 2.2 V (stretch) | at least 75 | 66.943 | % | tt | 66.943 | 66.943 | missed on the schematic (stretch) |
| Regulation at 0.6 V in 1/3 mode at 1 mA (stretch) | at least 0.58, at most 0.62 |  | V |  |  |  | not measured (stretch) |
| Limiter loop crossover at 0.1 mA of demand | at least 2 | 2.0413 | MHz | fast | 2.0413 | 2.8302 | met on the schematic |
| Largest VTOP - VOUT while enabled, soft start and demand steps included | at most 1.21 | 1.2636 | V | fast | 1.1984 | 1.2636 | missed on the schematic |
| Largest sag of VTOP - VOUT for demand steps of 0 to 3 mA and 0.05 to 0.5 mA | at most 0.1 | 0.31318 | V | fast | 0.26511 | 0.31318 | missed on the schematic |
| Sag of VTOP - VOUT at the start of each packet, 0.05 to 0.5 mA train of 20 pC packets | at most 25 | 53.009 | mV | fast | 48.176 | 53.009 | missed on the schematic |
| Limiter current from VIN at zero demand | at most 8 | 16.811 | uA | fast | 15.903 | 16.811 | missed on the schematic |
| From enable to VTOP - VOUT within 2 % of its settled value, VTOP = VOUT = 0 at enable, into 900 ohm and into 1 mA | at most 0.5 | 1000 | us | fast | 1.4345 | 1000 | missed on the schematic |
| Lowest VTOP - VOUT before a packet, 16 pC every 25 ns (0.64 mA) with VOUT at 0.88 V, which 1.3 mA out at the weakest switches needs | at least 1.08 | 1.096 | V | fast | 1.096 | 1.1462 | met on the schematic |
| Pass current slew on a rising demand | at least 20 | 300.39 | uA/ns | slow | 300.39 | 381.75 | met on the schematic |
| Pass current slew on a falling demand | at least 20 | 77.455 | uA/ns | fast | 77.455 | 99.621 | met on the schematic |
| Longest time an ls_up output disagrees with its input, 3 ns after the input's edge, while regulating at 1 mA | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Longest time an ls_up output disagrees with its input, 3 ns after the input's edge, through the load step | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Longest time an ls_up output disagrees with its input, 3 ns after the input's edge, from enable through start-up, disable and restart at 1 mA | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Output held below the set point while 3 mA of start-up charge flows in | at most 0.9 | 0.88418 | V | fast | 0.88122 | 0.88418 | met on the schematic |
| Output at READY, 300 ns after the inflow stops (architecture: released at about 0.87 V) | at least 0.82 | 0.83185 | V | tt | 0.83185 | 0.88632 | met on the schematic |
| Output at READY, below the set point so that regulation starts with a fire | at most 0.9 | 0.88632 | V | fast | 0.83185 | 0.88632 | met on the schematic |
| Shunt current from VOUT while READY is high or EN is low | at most 100 | 0.37884 | nA | fast | 0.036251 | 0.37884 | met on the schematic |
| Shunt current from VIN while READY is high | at most 100 | 80.23 | nA | fast | 31.341 | 80.23 | met on the schematic |
| Lowest VCTL while PG is high, zero to full control load, disable and restart | at least 0.92 | 0.9253 | V | fast | 0.9253 | 0.93235 | met on the schematic |
| Highest VCTL over the whole run, start-up, load steps, disable and restart | at most 0.975 | 0.97096 | V | fast | 0.96676 | 0.97096 | met on the schematic |
| Highest PG while EN is low, 0.4 us after the disable edge | at most 0.1 | 0.00024737 | V | fast | 0.00016996 | 0.00024737 | met on the schematic |
| Phase margin of the control supply's loop at 0, 12 and 37 uA | at least 45 | 59.651 | deg | fast | 59.651 | 65.103 | met on the schematic |
| Largest threshold change for one trim step (architecture: at most 2 mV, binding at fast) | at most 2 | 2.4 | mV | fast | 0.9 | 2.4 | missed |
| Smallest threshold change for one trim step; negative would be a non-monotonic trim | at least 0 | 0.29063 | mV | slow | 0.29063 | 0.9 | met |
| Threshold shift from code 32 to code 0 (architecture: at least 20 mV, binding at slow) | at least 20 | 22.5 | mV | slow | 22.5 | 57 | met |
| Threshold shift from code 32 to code 63 (architecture: at least 20 mV the other way) | at most -20 | -21 | mV | slow | -55.5 | -21 | met |
| CLK rising edge to DEC at 1 mV overdrive (architecture: within 3 ns at slow) | at most 3 | 3.4651 | ns | slow | 1.6924 | 3.4651 | missed |
| Longest time an ls_up output disagrees with its input, 3 ns after the input's edge, through start-up, disable and restart at zero load | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| From enable to the output first in band after READY, at zero load, both enables | at most 2 | 1.0416 | us | slow | 0.78888 | 1.0416 | met on the schematic |
| Lowest output once it has reached 0.88 V, at zero load, both enables | at least 0.88 | 0.88 | V | tt | 0.88 | 0.88 | met on the schematic |
| Highest output once it has reached 0.88 V, at zero load, both enables | at most 0.95 | 0.99052 | V | tt | 0.96272 | 0.99052 | missed on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device through the zero-load start, disable and restart | at most 1.3 | 1.3385 | V | slow | 1.2554 | 1.3385 | missed on the schematic |
<!-- end of results -->

The ripple row takes 1 us of `regulate`, 0.5 us after READY, which holds about eight of
the loop's bursts. Over 4 us from an enable edge (`regulate_long`, `signoff sim`,
schematic, comparator extracted, circuit of commit 57d592a) the ripple is 32.1 / 38.5 /
26.6 mV at tt / slow / fast, and 36.2 and 34.5 mV at ss and ff with 2.3 V and -40 C
(note ripple-limit-cycle, Where it stands).

Rows with a figure missing at some corner or sample show no worst value in the table
above. In the same run the benches printed (post and run logs):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `idle.iin_ua` (uA) | no figure (1) | | | 40 |
| `comp_cal.offset_after_abs_mv`, worst sample (mV) | 2.71, 2 of 12 over 2 mV (2) | 1.21 | 3.71, 6 of 12 over 2 mV | 2 |
| `startup_zero_load.t_reach_us` (us) | 0.873 | 1.042 | 0.789 | 2 |
| `startup_zero_load.vout_band_max_v` (V) | 0.991 | 0.963 | 0.963 | 0.95 |

(1) At zero load the output sits above the set point and no fire falls in the window
(design review R5). (2) Samples 10 and 11, 2.21 and 2.71 mV. The model bench gave no
figure: its cell list lacks the start-up shunt (`signoff/pending`).

## Getting started

The project needs the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice,
Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`,
Magic, Netgen and KLayout for the drawn comparator, Python 3 with pip, and the sign-off
command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that what failed is on the pending list, `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make regulate` | installs the Python packages, builds the logic netlist and the comparator's layout and runs the main job, the `regulate` bench at tt, printing its figures |
| `make test` | installs the Python packages, builds, and runs the tests of the measurements and scripts |

`.ci/run` does the same set-up, then runs `signoff run` on every configuration in
`signoff/` (`whetcap.toml` of kind models for the converter, `zero_load.toml` for the
converter's start from zero load, `comparator.toml` of kind analog for the drawn
comparator), prints the analysis time of every simulation and prints `signoff/pending`.

## Runs outside CI

These make targets run `signoff sim` on `long/whetcap_long.toml`, which adds corners for
the crossings of the specification's ranges and for slow transistors at 105 C, and write
their results to `doc/records/` (scripts/record_runs.py). `JOBS=N` sets how many runs go
at once.

| target | what it runs |
|---|---|
| `make crossings` | each block's shortest bench at slow and cold at 2.3 V, fast and hot at 2.1 V, and with the passives at the other end from the transistors |
| `make slow-hot` | `regulate` at ss and 105 C, at 900 ohm and at 677 ohm (1.3 mA at 0.88 V) |
| `make loadstep-sweep` | `loadstep` at eight step instants (four clock phases at two round-robin positions) |
| `make startup-scrambled` | `startup` from scrambled flip-flop and clock-gate latch states |
| `make loss-breakdown` | `regulate` with an ammeter on every block's supply pins, and the input current split by block |
| `make ripple-long` | `regulate_long`, 4 us of regulation at 1 mA from an enable edge, at tt, slow, fast and at ss and ff with 2.3 V and -40 C |
| `make idle-check` | the 40 us zero-load run against the short decomposition of `idle` |
| `make layout-png` | the picture of the drawn comparator in doc/img/ |

`make crossings`, `slow-hot`, `loadstep-sweep` and `startup-scrambled` ran on 2026-12-24
at commit 8226232, and their records are in doc/records/, failures included. Five of their
16 whole-converter runs stopped with "Timestep too small", and so did the run of `make
loss-breakdown`; its record comes from a copy of that deck run by hand with a tighter
charge tolerance, as it says (note timestep-collapse-outside-ci).
`make ripple-long` and `make idle-check` have not been run; the figures of `regulate_long`
above come from single `signoff sim` runs of the same bench and corners. What the records leave open is in
`signoff/pending`.

## Repository

| path | contents |
|---|---|
| `spice/` | one block a file: `sc_cell`, `ls_up`, `noc`, `comparator`, `divider`, `limiter`, `vctl`, `bias`, `shunt`, and the parents `sc_unit` and `whetcap` |
| `rtl/` | the control logic `ctrl` in SystemVerilog and its make rules |
| `layout/` | the Magic scripts that draw the comparator and extract the kit's standard cells for the logic's netlist, and the picture's generator |
| `benches/` | ngspice decks, one a bench, and `ctrl_cosim.v`, the wrapper of the logic's gate netlist that `comp_cal` loads into Icarus |
| `meas/` | measurements of the converter benches (raw reader, waveform figures, device stress, loss breakdown) |
| `model/` | the behavioural model and its bench |
| `scripts/` | netlist writers, the records of long runs, the README's results table |
| `tests/` | tests of the measurements and scripts (`tests/cases/` holds their inputs), the logic benches, planted faults |
| `signoff/` | the sign-off configurations, the locked limits, the benches and cells they share, and the pending list |
| `long/` | the configuration of the runs outside CI |
| `doc/` | design review, datasheet, records of long runs and notes on design failures |

## Simulation cost

Every converter deck prints ngspice's `Total analysis time` (`rusage time`), which counts
elapsed seconds, and `.ci/run` lists it for each run. Every converter bench runs with
Gear, KLU, a 0.2 ns step cap and chgtol 1e-15, which costs about 1.56 times the default
charge tolerance in `regulate` at tt (note timestep-collapse-outside-ci). Figures from
the CI run of commit 87fae5d (`.ci/run` on a clean clone, 8 cores, one ngspice thread a
run, nothing else on the machine, comparator extracted, the logic's cells extracted from
the kit's layout in the converter benches and its gate netlist in Icarus in `comp_cal`):

| bench | simulated | analysis seconds at tt / slow / fast | minutes a simulated us |
|---|---|---|---|
| `regulate` | 2.1 us | 2574 / 2693 / 2422 | 19.2 to 21.4 |
| `loadstep` | 2.3 us | 2282 / 2285 / 2126 | 15.4 to 16.6 |
| `startup` | 3.4 us | 3156 / 2999 / 3291 | 14.7 to 16.1 |
| `startup_zero_load` | 4.1 us | 3266 / 3165 / 3074 | 12.5 to 13.3 |
| `idle` | 2.6 us | 2545 at tt | 16.3 |
| `comp_cal` | 0.76 us | 326 wall seconds a sample, mean of 36, from its files' times | 7.1 |

The minutes are elapsed analysis minutes with CI's own runs sharing the cores, not CPU-minutes; ngspice's
rusage line gives no CPU time, and the CPU time of each run was not logged. In the CI run
of commit 15b858a, on a machine without outside runs and with the former solver options,
the same decks took 8.0 to 12.2 minutes a simulated microsecond.

`startup_zero_load` is in a configuration of its own (signoff/zero_load.toml), which CI
starts beside the converter's, since no locked row names it and signoff had started its
three runs last, 47 minutes into the converter's run (CI run of commit 15b858a). The
comparator's configuration starts when the first of the two ends. The whole run took 96
minutes (5785 s), and the landing of commit f2d1028 (the same circuit) 6424 s. That is
against the plan's 60 and within the 120 that a landing has, and `ci_time` in
`signoff/pending` stays open. What was cut before, and what is left, is in doc/notes/ci-solver-and-step.md
and doc/notes/ci-over-time.md.
