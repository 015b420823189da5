# Whole-converter runs stopped with "timestep too small"

The first whole-converter runs of `regulate` stopped between 0.14 and 1.14 us with
"Timestep too small", blamed once on the bench's ideal load switch and twice on the
supply node between the bench's 1 nH and the IP. Nothing in the saved waveforms moved
unusually at the failing time; the flip-flops of the logic were switching at a clock
edge, as on every cycle before.

Three changes were made. The bench's ideal switch, which connected the 900 ohm load
when READY rose, was replaced by a load current that fades in with READY over about
1 ns. The IP got 20 pF of decoupling on VIN, so that the supply's 1 nH no longer
resonates with only the devices' few femtofarads. The simulation options gained
`rshunt=1e10`, 10 Gohm from every node to ground, which passed a run at tt that had
failed at 191 ns with the first two changes alone; `reltol=1e-4` also passed but
took nearly twice the time points. The shunt draws 0.09 nA from VOUT.
