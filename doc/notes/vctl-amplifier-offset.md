# Integrator offset

The integrator's mirrors first had 2 um NMOS and 1 um PMOS devices at drain voltages 0.5 to 1.1 V apart. `vctl_ac` printed FB 3.0 mV above VREF at tt and 4.4 mV at fast, so VCTL sat at 0.956 to 0.959 V, and the loop gain at 1 Hz was 38 dB.

The NMOS mirrors are now 4 um long and the PMOS 2 um, which raised the gain to 45 dB, and the sink XMOH is 5 % wider to cancel what is left of the channel-length modulation. `vctl_ac` now prints VCTL at 0.9495 to 0.9508 V at no load over the three corners. The divider's bottom resistor is 1.5 % longer than 12/7 of the upper three, to make up for the resistors' end resistance.
