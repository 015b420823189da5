# Deck parameter named like a supply port

The first `model_unit` deck set its control supply with `.param vctl={vdd-1.05}` and
used `{vctl}` on its sources. With `sc_unit.spice` included, ngspice stopped with
`Undefined parameter [vctl]` on every source line that used it, although the same
parameter read fine without that file. The subcircuits have a port named VCTL. The model
decks now call the parameter `vcontrol` and never give a parameter the name of a port.
