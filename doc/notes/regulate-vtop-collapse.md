# Output collapse at full load

With the first limiter, `regulate` at tt settled at 0.33 V instead of 0.9 V (signoff sim, schematic). The 1 mA load comes on when READY rises, and the units then fire on every clock. Each phase-1 toggle takes its packet from the VTOP reservoir, and the limiter's integrator needed about 250 ns to open the pass. VTOP fell with VOUT, VTOP - VOUT sat near 0.55 V for 2 us, and every packet shrank with it, so the converter could carry only about 0.37 mA.

In a limiter-only run with 1 mA of packets from the operating point, VTOP fell by 0.6 V before the pass caught up. The fix is the limiter's faster loop (limiter-loop-speed), which answers such a step within tens of nanoseconds.
