# Floating tail kept the gates moving in reset

With a floating tail the input pair charged it slowly all through reset (0.46 V and
still rising at the next edge at tt). The gates were therefore still being pulled when
the input switches opened, and the error depended on the source impedance behind each
switch, so INP and INN saw different errors.

A small PMOS now precharges the tail to VCTL in reset. The pair is firmly off, every
node that couples to the gates is static before the sampling edge, and the gate settles
onto its input. The cost is about 1 uA of supply current at 80 MHz and 0.3 ns more
delay at slow before the pair conducts.
