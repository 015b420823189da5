# Decision time and trim range at the lower control supply

With VCTL at 0.92 V, `comp_trim` at slow (schematic, circuits of commit bfee537) gave a
decision time of 3.59 ns against 3 ns and a trim range of +17.9 and -16.2 mV against
+-20 mV. The step (0.9 mV at slow, 1.32 mV at fast) and the monotonicity held.

A probe of the CLK to DEC path at slow showed where the time went: 0.26 ns to CLKI,
0.56 ns to the tail, 1.4 ns until P and Q were half way down, another 1.0 ns of
regeneration, and 0.8 ns from SET or CLR to DEC. DEC's falling edge was 0.24 ns later
than its rising one, because it waits for DECBI to be pulled up through a 0.3/0.2 um
PMOS of the set-reset latch.

The tail was widened from 0.6 to 1.2 um, which also raises the pair's I/gm and with it
the trim shift, and the set-reset latch got 0.5/0.13 um pull-ups and 0.8 um set and
clear devices. With the schematic of commit 88c4a2e (estimated wire loads removed), a
copy of the `comp_trim` deck gave 2.32 ns, +25.0 and -23.0 mV and a largest step of 0.9
mV at slow, and a largest step of 1.88 mV and 1.46 ns at fast.

The drawn layout adds about 35 fF of wiring to P and Q, so the sizes were raised again
for the extracted netlist (see comp-drawn-wiring).
