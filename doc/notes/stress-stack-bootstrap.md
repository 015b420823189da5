# Stress from floating stack nodes

Every converter run misses the 1.3 V stress row by 0.09 to 0.11 V (1.389 V at tt and 1.401 V at fast in `regulate`, CI run of commit 55efd23, schematic). In `loadstep` at tt the worst device was the inner PMOS of a NOR2B cell in the logic. The node between its two series PMOS floats when both are off, and the edge that turns the outer device off kicks it about 0.3 V above VCTL (1.38 V with VCTL at 1.08 V), so the inner device sees 1.38 V from drain to source. The dead-time nodes of noc rise the same way at fast.

Not fixed in this cut. The kick scales with VCTL, so VCTL must come down to about 1.0 V at every corner, with the logic's slow-corner timing checked again, or the logic must use cells without floating stack nodes (design review P11).

## After VCTL came down to 0.95 V

With VCTL at 0.95 V, three-high stacks kept out of the mapping and the logic's cells
extracted from the kit's layout, the CI run of commit 14003e2 gave 1.26 to 1.28 V at tt
and fast in every converter bench. At slow (ss, -40 C, 2.1 V) it gave 1.403 V in
`regulate` and `loadstep`, at the series PMOS of the logic's sequence clock gate (a kit
`lgcp` cell, placed by the RTL itself) at about 140 ns, and 1.333 V in `startup` and
`startup_zero_load`, at an inner node of an XNOR2 at 548 ns. Both instants are before
READY. VCTL was then 0.956 V and 0.940 V, within its window (read from the same run's
waveforms), so the inner nodes were kicked about 0.45 V and 0.39 V above VCTL at slow,
against about 0.3 V at tt. Two-high stacks inside kit cells are enough to pass 1.3 V at
slow. Not fixed yet; what remains is to keep floating stack nodes out of the cells that
switch before READY (the clock gate is placed by the RTL, not by the mapping), or to
bring VCTL lower at slow with the logic's timing checked again.
