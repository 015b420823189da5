# Opening the limiter loop in a testbench

`signoff` supplies a cell to a deck only when the deck instantiates it by its cell name. The AC testbench instantiates `limiter_core`, which brings out the sense node and the amplifier input, so the cell file was not supplied and ngspice stopped on an unknown subcircuit.

The AC testbench now reads `$ROOT/spice/limiter.spice` with `.include`. Note that once the limiter is drawn, this testbench will still simulate the schematic core.
