# Start-up shunt: from a soft clamp to a switched sink

The shunt sinks the start-up charge from VOUT between EN and READY. The first cut was
a linear clamp: a pair comparing FB with VREF, its VREF-side current mirrored into an
sg13_hv NMOS on VOUT, which keeps the loop at one pole. Its current grows by a decade
for about 0.2 V of VOUT, and the mirror's full scale followed IB over the corners (5 to
24 mA), so in `shunt_tran` (signoff sim, schematic) the output sat at 0.70 to 0.88 V
with 3 mA flowing in and fell to 0.23 to 0.61 V by READY, 300 ns after the inflow
stopped. In `regulate` at fast it pulled the preset output from 0.89 V down to 0.23 V
before READY. A wider pair for weak inversion did not help, because the full scale, and
with it the clamp's whole characteristic, still moved with the corner.

The shunt is now switched. The same pair, with its VREF side working into a sink of
half the tail, is a comparator, and two inverters on VIN switch a 4 mA NMOS. The level
then rests on the pair's balance alone, and the ripple is the sink's slope times the
comparator's delay. In `shunt_tran` the output holds 0.88 V with 3 mA flowing in and
is released at 0.83 to 0.89 V at every corner. The peak at the start of a 3 mA step,
before the comparator turns the sink on, is 0.95 to 0.97 V.
