# Behavioural model

The model predicts the output mean, the ripple and the efficiency of whetcap at one corner.
It is a clock-by-clock simulation of the regulation loop in plain numpy. Every power-stage,
comparator and supply parameter is fitted from short block runs at the same corner, and the
bench compares the model with a short transistor run of the whole converter.

## Equations

Each of the N = 4 units holds two cells, so a unit's flying capacitance C_unit is two 40 pF
capacitors and its switch resistance R_sw is one cell's switch over the two cells in
parallel. The output impedances of the series-parallel converter are

| term | expression |
|---|---|
| series limit | R_SSL = 1 / (4 C_unit f_unit N) |
| fast-switching limit | R_FSL = 2 R_sw / N |
| output impedance | R_out = sqrt(R_SSL^2 + R_FSL^2) |
| bottom-plate loss | P_bp = alpha C_unit V_OUT^2 f_toggle / 2, alpha = C_bottom / C_unit |

VTOP follows VOUT + VLIM, so the no-load output is VLIM and the largest load at VOUT is
(VLIM - VOUT) / (2 R_out) with every clock firing (f_unit = f_clock / 2N). `estimate()`
gives these with the fire rate that the load needs and a closed-form efficiency.

The loop simulation in `simulate()` runs 50 steps a clock. At each rising clock edge the
comparator fires when ratio x VOUT is below VREF + offset + noise, with the noise drawn
from a fixed seed. A fire toggles the next unit in the logic's order (0 1 2 3 1 0 3 2) at
the following falling edge, after the logic delay and the unit's own delay. Between
events each flying capacitor relaxes exponentially through its switches toward VTOP - VOUT
in phase 1 or VOUT in phase 2. A toggle also moves the plate and driver charges measured
on the unit. VTOP stands on its reservoir to VSS, above VOUT, and is fed by a limiter with a
proportional and an integral term, plus a clamp above VLIM + 40 mV. Input energy counts
the limiter's current from VIN, the drive charge from VCTL and the quiescent current, all
at VIN.

## Parameters

| parameter | source |
|---|---|
| C_unit, C_bottom, plate and driver charges, R_sw in each phase, toggle delay | `model_unit`: one unit with its own `noc` and two `ls_up`, rails held stiff, one toggle each way at VOUT = 0.9 V and at 0.8 V. The two set points separate C_unit from the plate charges, and the exponential decay gives R_sw |
| VLIM, limiter pace, supply quiescent current, VCTL | `model_supply`: `bias`, `vctl` and `limiter` with VOUT held at 0.9 V and a 0.1 to 0.55 mA demand step on VTOP |
| comparator offset after calibration, trim step | `model_comp`: the logic's SAR run on the comparator with CAL high, then the threshold at the final code and at its neighbour |
| comparator noise | `model_comp`: .noise of the input pair and tail at their own sizes, weighted by the integration window and added to kT/C of the hold capacitors |
| comparator current, integration time | `model_comp`: six decisions at 80 MHz |
| output and reservoir capacitance, hold capacitance, divider ratio | netlists, scaled by the MIM corner factor that `model_unit` measures |
| logic delay (0.5 ns), logic current (14 uA), clamp slope (20 mS) | estimates, listed in `PLAN` in `bench.py` |

Note that the noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The block decks run at the VCTL that
`model_supply` finds under a 39 kohm control load.

## Running

The `model` bench is a command bench, so you run it through signoff at a corner:

```
signoff sim signoff/whetcap.toml model --corner tt
```

It starts the short transistor run (`model_short`, which took 9 to 13 CPU-minutes at tt
so far) and runs the block decks one at a time beside it, so at most two ngspice processes
run. The fitted parameters are written to `model_parameters.json` in the run folder and to
the log.

| figure | meaning |
|---|---|
| `model_vout_avg_v` | model output mean over 28 us of steady state, comparator noise on |
| `model_ripple_mv` | model peak-to-peak ripple over the same stretch |
| `model_eff_pct` | model efficiency over the same stretch |
| `short_vout_avg_v` | transistor output mean from 150 to 750 ns after READY |
| `agree_mv` | distance between `short_vout_avg_v` and the model's mean over the same window |

For `agree_mv` the model starts from the same preset as the transistor run, is averaged
over the same window and runs with its comparator noise off, because the transistor run
has no noise.

## Tests

`tests/test_model.py` checks the impedances and the bottom-plate loss against hand values,
the loop against closed forms (a 100 nF output settles on the threshold, the offset moves
the output by its sign, the fire duty follows the packet size, the efficiency of a lossless
stage is 2 VOUT / VIN), every fit against synthetic waveforms with known answers, and that a
missing or garbled parameter, log, spectrum or waveform fails.
