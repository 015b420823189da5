# VLIM following the output at start

With the sense shift in place (limiter-start-into-load) a limiter-only start deck at tt (the `limiter_start` testbench, 900 ohm) settled VTOP - VOUT at 1.03 to 1.07 V while VOUT decayed through the load, against about 1.12 V with VOUT held at 0.9 V. The start then lasted 1.0 us, because VTOP - VOUT followed the 450 ns decay of VOUT instead of settling.

The string sink then ran at its drain voltage XS = VOUT + 0.15 V. At 2 um length its current fell through channel-length modulation from 2 uA at VOUT = 0.9 V to about 1.84 uA at VOUT near 0 (8/2 um and 32/2 um alike), so the string drop and VLIM fell with VOUT.

The sink and its diode are now 16/4 um and 4/4 um. The same deck settles at 1.082 V at tt, and the start is within 2 % after 0.40 us. A 32/8 um sink removed the error as well, but its gate load of about 1.6 pF on ND delayed the string current at enable and the start took 1.3 us.
