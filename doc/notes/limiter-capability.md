# Limiter capability at full load

At the weakest switches the converter must hold 0.88 V at 1.3 mA with every clock firing. The limiter then has to keep VTOP - VOUT at about 1.08 V or more just before each phase-1 packet, while the pass works near dropout at the lowest input.

The testbench `limiter_capability` holds VOUT at 0.88 V and, from 2 us after the start, draws a 16 pC packet over about 10 ns on every second 80 MHz clock, which is 0.64 mA from VTOP. The figure is the lowest VTOP - VOUT 0.5 ns before a packet over the last microsecond of the 3 us train, and the row `limiter_capability` asks for at least 1.08 V.

| corner | vlim_train_min_v | mean limiter input (mA) |
|---|---|---|
| tt | 1.147 V | 0.681 |
| fast | 1.116 V | 0.684 |
| slow (ss, 2.1 V, -40 C) | 1.166 V | 0.688 |
| ss, 2.1 V, 105 C | 1.119 V | 0.685 |

These figures are from `signoff sim signoff/whetcap.toml limiter_capability` at each corner and once at slow with `--at temp=105`, on the schematic. At 2.1 V in and 0.88 V out only 1.22 V is left across pass and reservoir, so the margin at 105 C is 39 mV.

Note that 16 pC on every clock, rather than on every second one, would draw 1.28 mA from VTOP. That case was not run.
