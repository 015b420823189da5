# Limiter loop speed

The first limiter crossed over at about 1 MHz at 0.1 mA, and its integrator slewed at about 55 mV/us. Two limits caused this. The error amplifier had a 0.5 uA tail, so it could move the output node O by at most about 0.25 V through the 220 kohm zero resistor, and the 20 pF integrator was charged by at most 1 uA. The gate follower ran on 0.23 uA, which put the gate pole near the crossover as soon as the crossover was raised.

The second cut raises the loop speed with the changes below.

| change | reason |
|---|---|
| tail 0.5 to 1 uA, integrator 20 to 11 pF | twice the crossover with the same zero-demand margin |
| amplifier mirrors at l = 1 um instead of 2 um | about 20 deg less lag at 10 MHz |
| follower bias 3 uA instead of 0.23 uA | gate pole above 7 MHz at 0.1 mA |
| pass diode 1/67 instead of 1/100 | about 7 deg more margin at 1.5 mA |
| adaptive tail (class AB) | output current up to about five times the tail on a large error |

The crossover at 0.1 mA is now 2.2 to 3.5 MHz over the corners, and the margin is at least 50 deg. The adaptive tail alone improves the 0 to 3 mA sag by about 0.15 V (0.48 to 0.31 V at tt) and costs about 2.4 uA of quiescent current.
