# Input switches were too weak at slow

At slow, with VCTL at 1.05 V, a transmission gate passing 0.6 V has its NMOS nearly off
and its PMOS close to threshold, and body effect (source at 0.6 V, n-well at VCTL)
made it worse. With 5 um PMOS switches the gate still kept 5 to 15 % of the previous
cycle's input at the sampling edge, and the time constant doubled when the input fell
by 30 mV. Thresholds then depended on the inputs of the cycles before, by more than
1 mV in a trim search.

Each input switch PMOS now sits in its own n-well tied to the input side (INP, INN or
VREF). Without body effect a 3 um device settles the gate with a 0.6 ns time constant
at 0.6 V and 0.9 ns at 0.57 V at slow, which leaves well under 1 % after the reset phase.
