# Limiter integrator slew

The 20 pF integrator is charged by at most about 1 uA from the error amplifier, so it moves at about 55 mV/us. After enable or a large demand step the loop therefore needs microseconds, and meanwhile the clamp carries the excess pass current into VOUT.

Measures now in place are a precharge of OZ from a three-diode replica during the soft start, a ten-times tail with a shunted zero resistor during the soft start, a low-pass on the soft-start ramp, and about 20 uA into OZ from the clamp and sag detectors while they are active.

In the first cut the soft start overshot to about 1.26 V at tt and 1.29 V at fast and settled in 0.9 to 2 us, and a 0 to 3 mA step collapsed VTOP. The second cut (limiter-loop-speed) replaced these measures with a faster loop.
