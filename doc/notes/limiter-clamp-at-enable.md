# Clamp on at enable

Right after enable the sense string carries no current yet, and the string nodes XS and X40 float up to about 0.1 V above VOUT while the tails come up. The clamp driver read this as VTOP too high and turned the clamp on for about 300 ns, so VTOP stayed at VOUT against the pass. When the string current arrived, the reference ramp had already ended, and the loop met a full step of VLIM. VTOP - VOUT overshot to 1.25 to 1.28 V.

A second cause was the end of PRE at SS of about 1.1 V. During PRE the replica clamp holds OZ at its zero-demand level, so an overshoot could not be corrected until PRE ended.

CG is now held low while PRE is high, and PRE ends at SS of about 0.7 V, before S has finished its ramp. The soft start then reaches 98 % in 330 to 520 ns, and VTOP - VOUT peaks at 1.18 V at tt and 1.22 V at fast.
