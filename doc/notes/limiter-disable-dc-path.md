# No DC path for VTOP while EN is low

With the reservoir on VSS (commit 57d592a), the CI run of that commit found no operating
point for `startup_zero_load` at slow (ss, 2.1 V, -40 C, zero load, EN low at time
zero): dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
run ended with "Transient op failed, timestep too small". A `signoff sim` of the same
bench and corner, started earlier at the same commit, had ended the same way. The other
benches, all with a 1 mA load, and `startup_zero_load` at tt and fast found theirs.

## Cause

While EN is low the tie that had joined VTOP to VOUT is gone. The disable path pulls VTOP
down through a PMOS whose gate stands a diode drop below VOUT; with VOUT near 0 V at zero
load that gate rests on ground, and the PMOS is off once VTOP is below its threshold.
The pass is off too, and the reservoir is open at DC, so VTOP is held only by
subthreshold leakage and the 10 Gohm of rshunt, at -40 C where leakage is least.

## Fix

XMTIEW, an sg13_hv NMOS of 0.3 um by 10 um gated by QB, ties VTOP to VOUT while EN is
low. It is far weaker than the disable path's pull, so the reservoir's charge still goes
to VSS at the disable edge, and it is off while EN is high. Copies of the slow deck run
to 2 ns by hand: without the tie the operating point failed as in CI; with it, and with
a 1 um by 2 um tie, source stepping found the operating point (142 and 154 s).
