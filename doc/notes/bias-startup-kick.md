# Bias start-up kick

The first start-up device pulled IB straight to ground, so every IB mirror in vctl and the limiter carried about 48 times its final current for 15 ns after EN rose. The vctl reference chain turned that into a G step to VIN and an overshoot of VCTL.

The device that pulls IB down is now long (0.3/10 um), and a small IB copy (XMKP, XMKD) ends the start-up as soon as the mirrors conduct. The kick is about 5 times the final current at tt and lasts some tens of ns. Note that without XMST the reference stays off at tt and slow, so the start-up device is what `bias_startup` shows; at the fast corner leakage alone starts it.

Removing the coupling capacitor XCSU left the reference off at the slow corner when VIN and EN ramp together, because the weak pull-up of S has too little Vsg then. XCSU was put back.
