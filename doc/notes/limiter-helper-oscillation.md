# Relaxation oscillation of the limiter helpers

Strong helpers at +-40 mV around VLIM (a pass gate pull-down from the sag detector, an amplifier tail boost and a bypass of the zero resistor) turned the loop into a relaxation oscillator between the sag and the clamp thresholds, with VTOP - VOUT swinging from 0.95 to 1.29 V.

The helpers now act only on the integrator node OZ and with about 20 uA, so they move the integrator state without stepping the pass gate.
