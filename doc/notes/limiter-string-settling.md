# Sense string settling

The first sense string ran at 0.5 uA through 2.3 Mohm with a 2 pF speed-up capacitor across it. Its time constant was 4.6 us, so VLIM could not build up during the soft start, and the clamp fired on a string that had not settled.

The string now runs at 2 uA (a 1:4 sink) through about 0.58 Mohm, and its rppd sits over a well tied to VTOP (bulk terminal at VTOP). Its own capacitance then makes XS follow VTOP, and a 73 fF speed-up capacitor is enough. The sensed VLIM settles in tens of ns.
