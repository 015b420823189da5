# Limiter start into a loaded output

`startup` gave no figure at any corner: at slow VTOP stayed at 0 V from enable to the end of the run, while VCTL rose, READY rose at 0.56 us and the units toggled, so VOUT never left 0 V.

A limiter-only deck run outside the benches (bias, vctl and limiter, VIN ramped to the corner's supply, EN at 0.5 us, 500 pF on VOUT) shows the cause. With 900 ohm from VOUT to ground, VTOP stays below 20 mV at tt and slow, with the first and with the second limiter cut. With 9 kohm VTOP rises to about 1.7 V, and with no load to about 1.95 V. The limiter therefore cannot start while the 1 mA load holds VOUT at 0 V.

The same run, with the limiter's inner nodes written out, shows why. The sense string carries a fixed current from VTOP, so its tap XS sits VLIM below VTOP only while that is above ground. With VTOP and VOUT both near 0 V the sink saturates, XS rests on ground beside VOUT, and the error amplifier sees no error. The amplifier output settles near 1.15 V, the gate near 1.8 V, and the pass carries almost nothing. Without a load, leakage lifts VOUT a little and the loop then pulls itself up.

Not fixed in this cut. The error signal must stay valid down to VOUT = 0 V (a level shift of both amplifier inputs, or a start-up path that turns the pass on while VTOP - VOUT is far below VLIM), and the limiter's own benches need a start into a 900 ohm load.
