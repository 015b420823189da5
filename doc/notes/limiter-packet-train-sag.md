# Sag on the packet train after a load step

`limiter_tran` steps the demand from 0.05 to 0.5 mA in 20 pC packets, each drawn over about 10 ns, every 40 ns. The row `limiter_train_sag` takes VTOP - VOUT just before each of the 24 packets of the step, which is the level a phase-1 toggle starts from and so sets its charge, and compares the lowest with the level just before the step. It allows 25 mV.

| corner | train_sag_mv |
|---|---|
| tt | 51.8 |
| slow | 18.0 |
| fast | 60.1 |

These are the figures of `signoff sim` of `limiter_tran` on the schematic. The row is met at slow only.

## Why it is missed

The first packet of the step takes 20 pC, 67 mV of the 300 pF reservoir. To start the next packet no more than 25 mV low, the pass must add about 12.5 pC within those 40 ns, so it must go from 0.05 mA to about 0.5 mA within 15 ns of a 50 to 60 mV error. In a limiter-only run at tt the pass began to rise 14 ns after the packet started and reached 0.25 mA after 30 ns. The amplifier output O fell at about 16 mV/ns, which is the 1.7 uA the amplifier delivers at that error into about 70 fF at O, and G follows O.

## Attempts

The attempts were compared in a limiter-only deck at tt that reaches the same step after a shorter history, so its figures differ from those of the bench.

| change | sag (mV) |
|---|---|
| limiter before the sense shift | 52 |
| sense shift, clamp driver at its former tail | 57 |
| sag detector pulling the pass gate through a 2/4 um NMOS instead of the integrator | 61 |
| sag detector with four times the tail and output device | 57 |
| clamp driver with twice the tail | 57 |

A faster response needs an amplifier whose output current grows several-fold on a 50 mV error within a few ns, which the 8 uA budget does not leave room for in the present topology (limiter-quiescent-current).

The third revision did not change this row. The helpers tried on the release peak (limiter-release-overshoot, attempts 2 and 7) made the train worse, since a switched pull on O relaxes at light demand.
