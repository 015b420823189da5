# Core too narrow for the power grid

Raising `CORE_UTILIZATION` from 35 % to 40 % to shrink the block stopped the flow in
the power grid step with PDN-0185. The core was then 52.9 um wide, and the platform's
grid needs room for its TopMetal2 straps (40 um of strap width at a 13.6 um offset).

The flow stays at 35 %, which gives a 96.9 um square die. A smaller block would need a
power grid script of its own in `flow/`.
