# Time step collapse at a balanced preset

`regulate` stopped at 166 ns with "timestep too small" at node vin_l. The preset put VOUT at exactly 0.9 V, so FB sat on VREF and every strobe before READY resolved the StrongARM from balance. The run before it had passed the same point by chance.

The preset is now 10 mV under the set point. The logic ignores the decisions before READY, and regulation pulls VOUT up within a few clocks of READY, long before the measurement window opens.
