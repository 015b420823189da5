# Time step collapse at a near-balanced strobe

At the slow corner `regulate` stopped at 504 ns and `loadstep` at 1.45 us with "timestep too small", reported at node vin_l. In both runs the last points show the StrongARM evaluating with its input gates within a few millivolts of each other (P and Q falling from 0.88 V together, OUTP and OUTN parting slowly), while the converter regulates with FB close to VREF. The node named in the message is only where the error was largest. The same happened in one `comp_cal` sample at fast during calibration, where the inputs are shorted.

Raising the iteration limit (itl4=100) stopped at the same instant, and the default reltol stopped 12 ns later. With trapezoidal integration instead of Gear the run passed the point. The next cut must settle the integration method for the converter benches (trapezoidal with a check for numerical ringing, or Gear with a small series resistance in the latch's cross-coupled nodes), and rerun every corner.
