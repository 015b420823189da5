# Start-up overshoot at slow

With a 144/0.5 um follower and 150 pF of decoupling, VCTL overshot to 0.973 V at slow during start-up in a shortened copy of the `vctl_load` deck, within 2 mV of the 0.975 V row. Charging the decoupling at about 0.7 mA needed G above 1.9 V, where the boost's PMOS mirror runs out of headroom at 2.1 V, so VCTL fell behind X and rose past the set point when the boost stopped.

The follower is now 288/0.5 um and the decoupling 100 pF, which lowers both the gate drive and the charging current. The boost mirror was also reduced from 16 to 6 um, because at the higher rate VCTL reached 1.047 V at tt and slow.
