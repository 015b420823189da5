# Stress from floating stack nodes

Every converter run misses the 1.3 V stress row by 0.09 to 0.11 V (1.389 V at tt and 1.401 V at fast in `regulate`, CI run of commit 55efd23, schematic). In `loadstep` at tt the worst device was the inner PMOS of a NOR2B cell in the logic. The node between its two series PMOS floats when both are off, and the edge that turns the outer device off kicks it about 0.3 V above VCTL (1.38 V with VCTL at 1.08 V), so the inner device sees 1.38 V from drain to source. The dead-time nodes of noc rise the same way at fast.

Not fixed in this cut. The kick scales with VCTL, so VCTL must come down to about 1.0 V at every corner, with the logic's slow-corner timing checked again, or the logic must use cells without floating stack nodes (design review P11).
