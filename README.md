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
<!-- end of results -->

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

A whole-converter run costs about 11 to 13 CPU-minutes a simulated microsecond: `regulate`
at tt (3 us) took 38 CPU-minutes and a 0.7 us `idle` run 8 CPU-minutes, each in one ngspice
thread on this machine while other runs shared its 8 cores. About two thirds of the devices
are the logic's standard cells, and every PSP device is evaluated at every time point, so
the cost hardly depends on how much of the logic is clocked.

`.ci/run` therefore takes about two hours on 8 cores, four times the 30 minutes aimed at.
The converter benches run at three corners, and the longest single run, `startup` (4.8 us),
sets the end. CI_WALL_TIME
