# Limiter level taken from an extrapolation

The first limiter fit read VTOP - VOUT 1 us after the demand step and removed what the
fitted proportional-integral response still had left to recover. Against a limiter with
finite gain that extrapolation runs on to a level the rail never reaches. With a
proportional stand-in in /tmp it gave 1.146 V where the rail settled at 1.139 V, which is
3 % of the 0.25 V packet swing. The supply run now lasts 3 us after the step, and the level
is the mean rail over its last 200 ns, with no extrapolation.
