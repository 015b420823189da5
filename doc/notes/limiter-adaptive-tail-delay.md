# Late start of the adaptive tail

The adaptive tail compares copies of the two branch currents of the error amplifier and mirrors the difference into the tail. In its first form the comparison had a dead zone, so the diode nodes BA and BB sat at VIN when the pair was balanced. After a demand step the difference current first had to pull its node down by a threshold, which took about 70 ns at 0.2 uA, and the boost arrived after the sag.

Two further details mattered. The NMOS copies run at a drain voltage near 2 V while their diodes run at about 0.5 V, so channel-length modulation makes them differ by tens of percent, and a dead zone cannot be set reliably by the copy ratio. A gate boost mirrored from BA and BB carried current at balance for that reason, changed the small-signal loop, and dropped the margin at 1.5 mA to 35 deg.

BA and BB now carry a standing current of 0.1 to 0.3 uA from the reference sink, which keeps them one threshold below VIN. The gate boost was removed.
