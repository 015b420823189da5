# whetcap

whetcap is an integrated step-down switched-capacitor converter in IHP SG13G2. It powers
a microcontroller's always-on core domain with 0.9 V at 1 mA from a 2.1 to 2.3 V supply,
from -40 to 105 C, with no external parts. Four interleaved series-parallel units of two
40 pF MIM cells each run in the 1/2 ratio from a limited top rail VTOP, and a clocked
comparator with a 6-bit offset trim fires one unit a clock when the output is low. The
middle switch of each cell is driven by a flying inverter whose rails are the upper
capacitor's plates, so no thin-oxide device sees more than about half the input.

```
 VIN ──┬──────────────┬──────────────┬────────────────┐
       │              │              │                │
     bias ──IB──►  vctl ──VCTL,PG──► │             limiter ◄── VREF (0.600 V)
                      │              │                │ VTOP = min(VIN, VOUT + 1.15 V)
 CLK ──► comparator ◄─┼── FB ◄── divider ◄── VOUT     │   300 pF to VOUT
  EN  ─►   │ DEC      │                   ▲           ▼
 VREF ─►   ▼          │                   │     ┌───────────┐
          ctrl ──S0..S3, PRE──► noc x4 ──P1/P2──┤ ls_up x8  ├──P1H/P2H──┐
           │   ──T0..T5, CAL──► comparator      └───────────┘           ▼
           └──► READY                            sc_unit x4 (2 sc_cell each)
                                                  │ phase 1: C from VTOP to VOUT
                                                  │ phase 2: C across VOUT
                                                  └──► VOUT ── 500 pF ── load
```

## Results

Every figure below is a schematic simulation (no layout is extracted yet) from `signoff run`
at the corners of the specification (tt: 2.2 V, 27 C; slow: ss, 2.1 V, -40 C; fast: ff,
2.3 V, 105 C). Worst is the value at the corner named under Where. A row that is not met
stands in `signoff/pending` with its reason.

<!-- results: written by scripts/readme_results.py from a signoff run; do not edit -->
From `.ci/run` on a clean clone of commit 55efd23 on 22 to 23 December 2026. Later commits change only documents, the scripts that write them and the reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: output mean within 20 mV of 0.9 V at 1 mA | at least 0.88, at most 0.92 | 0.89446 | V | tt | 0.89446 | 0.89446 | met on the schematic |
| Output voltage averaged over the ripple, within 20 mV of 0.9 V at 1 mA (main function at every corner) | at least 0.88, at most 0.92 |  | V |  |  |  | not measured |
| Output ripple, peak to peak, at 1 mA | at most 50 |  | mV |  |  |  | not measured |
| Efficiency at 0.9 V and 1 mA, all input current counted | at least 60 |  | % |  |  |  | not measured |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device while regulating at 1 mA | at most 1.3 |  | V |  |  |  | not measured |
| Undershoot below the pre-step minimum, 0.1 to 1 mA load step with a 10 ns edge | at most 60 |  | mV |  |  |  | not measured |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device through the load step | at most 1.3 |  | V |  |  |  | not measured |
| From enable to calibration done and output within 2% of 0.9 V, at 1 mA | at most 2 |  | us |  |  |  | not measured |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device from enable through start-up, disable and restart | at most 1.3 |  | V |  |  |  | not measured |
| Input current at zero load, regulating | at most 40 |  | uA |  |  |  | not measured |
| Comparator offset after calibration, referred to its input, every sample of a fixed-seed mismatch run | at most 2 |  | mV |  |  |  | not measured |
| Comparator offset before calibration (reported, no limit) | no limit |  | mV |  |  |  | not measured (stretch) |
| Phase margin of the top-rail limiter loop, worst over its load range | at least 45 | 49.943 | deg | tt | 49.943 | 56.874 | met on the schematic |
| The self-biased reference leaves its zero-current state from an all-zero start (1 = started) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model mean output error against the transistors' at the same corner | at most 5 |  | mV |  |  |  | not measured |
| Self-checking bench of the control logic around its reference model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the self-checking bench | at least 1 | 1.4458e+05 |  | tt | 1.4458e+05 | 1.4458e+05 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs checked by the reset test | at least 1 | 6435 |  | tt | 6435 | 6435 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 0.256 | ns | tt | 0.256 | 0.256 | met |
| Worst hold slack at the slow corner, 5% derate | at least 0 | 0.372 | ns | tt | 0.372 | 0.372 | met |
| Worst setup slack at the fast corner, 5% derate | at least 0 | 1.295 | ns | tt | 1.295 | 1.295 | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.152 | ns | tt | 0.152 | 0.152 | met |
| Efficiency at typical and 2.2 V (stretch) | at least 75 | 68.496 | % | tt | 68.496 | 68.496 | missed on the schematic (stretch) |
| Regulation at 0.6 V in 1/3 mode at 1 mA (stretch) | at least 0.58, at most 0.62 |  | V |  |  |  | not measured (stretch) |
| Limiter loop crossover at 0.1 mA of demand | at least 2 | 2.2094 | MHz | fast | 2.2094 | 3.5099 | met on the schematic |
| Largest VTOP - VOUT while enabled, soft start and demand steps included | at most 1.21 | 1.2535 | V | fast | 1.1885 | 1.2535 | missed on the schematic |
| Largest sag of VTOP - VOUT for demand steps of 0 to 3 mA and 0.05 to 0.5 mA | at most 0.1 | 0.31133 | V | tt | 0.26696 | 0.31133 | missed on the schematic |
| Pass current slew on a rising demand | at least 20 | 293.9 | uA/ns | fast | 293.9 | 448.33 | met on the schematic |
| Pass current slew on a falling demand | at least 20 | 40.618 | uA/ns | slow | 40.618 | 81.305 | met on the schematic |
| Largest threshold change for one trim step (architecture: at most 2 mV, binding at fast) | at most 2 | 1.6969 | mV | fast | 0.85313 | 1.6969 | met on the schematic |
| Smallest threshold change for one trim step; negative would be a non-monotonic trim | at least 0 | 0.57188 | mV | slow | 0.57188 | 0.9 | met on the schematic |
| Threshold shift from code 32 to code 0 (architecture: at least 20 mV, binding at slow) | at least 20 | 22.969 | mV | slow | 22.969 | 48.281 | met on the schematic |
| Threshold shift from code 32 to code 63 (architecture: at least 20 mV the other way) | at most -20 | -21.094 | mV | slow | -46.031 | -21.094 | met on the schematic |
| CLK rising edge to DEC at 1 mV overdrive (architecture: within 3 ns at slow) | at most 3 | 2.8377 | ns | slow | 1.7238 | 2.8377 | met on the schematic |
<!-- end of results -->

Rows with a missing corner show no worst value in the table above. The converter benches
printed these figures in the same run (bench post logs, schematic):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `regulate.vout_avg_v` (V) | 0.894 | no figure (1) | 0.894 | 0.880 to 0.920 |
| `regulate.ripple_mv` (mV) | 28.8 | no figure (1) | 26.1 | 50 |
| `regulate.eff_pct` (%) | 68.5 | no figure (1) | 63.8 | 60 |
| `regulate.vstress_max_v` (V) | 1.389 | no figure (1) | 1.401 | 1.3 |
| `loadstep.undershoot_mv` (mV) | 62.9 | no figure (1) | 60.4 | 60 |
| `loadstep.vstress_max_v` (V) | 1.389 | no figure (1) | 1.411 | 1.3 |
| `startup.t_ready_us` (us) | no figure (2) | no figure (2) | no figure (2) | 2 |
| `idle.iin_ua` (uA) | no figure (3) | | | 40 |
| `comp_cal.offset_after_abs_mv`, worst sample (mV) | 1.11 | 0.61 | 1.11 (11 of 12 samples) (1) | 2 |
| `comp_cal.offset_before_abs_mv`, worst sample (mV) | 6.87 | 5.37 | 6.87 | none |

(1) ngspice stopped with "timestep too small" while the comparator resolved from near
balance (design review P13). (2) The limiter cannot raise VTOP while the 1 mA load holds
VOUT at 0 V (P12). (3) At zero load VOUT is pushed above the set point and no fire falls in
the window (R5).

## Getting started

The project needs the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice,
Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`,
Python 3 with pip, and the sign-off command `signoff`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that what failed
is on the pending list, `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make regulate` | installs the Python packages, builds the logic netlist and runs the main job, the `regulate` bench at tt, printing its figures |
| `make test` | installs the Python packages, builds, and runs the tests of the measurements and of the netlist writer |

`.ci/run` does the same set-up, then runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Repository

| path | contents |
|---|---|
| `spice/` | one block a file: `sc_cell`, `ls_up`, `noc`, `comparator`, `divider`, `limiter`, `vctl`, `bias`, and the parents `sc_unit` and `whetcap` |
| `rtl/` | the control logic `ctrl` in SystemVerilog and its make rules |
| `benches/` | ngspice decks, one a bench |
| `meas/` | measurements of the converter benches (raw reader, waveform figures, device stress) |
| `tests/` | tests of the measurements (`tests/cases/` holds their inputs), the logic benches, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, datasheet and notes on design failures |

## Simulation cost

A whole-converter run costs about 11 to 13 CPU-minutes a simulated microsecond:
`signoff sim` of `regulate` at tt (3 us, schematic, circuits of commit 55efd23) took 38
CPU-minutes, and a copy of the `idle` deck cut to 0.7 us took 8 CPU-minutes, each in one
ngspice thread on this machine while other runs shared its 8 cores. About two thirds of the devices
are the logic's standard cells, and every PSP device is evaluated at every time point, so
the cost hardly depends on how much of the logic is clocked.

`.ci/run` therefore takes about an hour and a half on 8 cores, three times the 30 minutes
aimed at.
The converter benches run at three corners, and the longest single run, `startup` (4.8 us),
sets the end. The run that wrote the results above took 5640 s (94 minutes).
