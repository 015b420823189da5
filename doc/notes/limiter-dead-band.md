# Settling inside the clamp band

The pass only sources current and the clamp only sinks above VLIM + 40 mV. When the soft start leaves VTOP - VOUT between VLIM and the clamp threshold, only the 2 uA of the sense string discharges the reservoir, about 7 mV/us. The limiter then needs several microseconds to reach its DC level at zero demand, and the charge drawn meanwhile flows through the reservoir from VOUT.

The zero-demand current into VOUT in `limiter_tran` is read from 3 to 3.5 us and contains this settling, so it is -1.95 uA at tt, -1.80 uA at slow and +0.37 uA at fast. The DC value from `limiter_ac` is 3 to 81 nA. In the converter the packets discharge the reservoir, so the band is left within a few fires.

This is not fixed. A sink that pulls VTOP down to VLIM without a threshold would remove it, but it must not sink pass current in normal regulation.
