# Comparator layout

The comparator is drawn by `layout/comparator.tcl`, a Magic script that places the
kit's device generators row by row and draws every wire itself. `make layout` writes
`build/layout/comparator.gds`, and `make layout-png` redraws the picture below from it.
Device sizes and nets come from `spice/comparator.spice`, so a resize needs no edit of
the script, while placement and wiring are the script's and LVS checks them.

![comparator layout](../img/comparator_layout.png)

## Floorplan

Rows run from the control logic at the bottom to the hold capacitors at the top, so
that the floating gates GP and GN and the integrating nodes P and Q stay away from the
clock and enable logic.

| row | contents |
|---|---|
| logic | clock buffer, CAL inverter and the input switch enables, NMOS and PMOS |
| drivers | set-reset latch, output driver on the axis, trim line inverters (TP on P's side, TB on Q's) |
| latch | latch PMOS, precharge switches, SET and CLR pull-ups, tail precharge on the axis |
| core | latch NMOS, SET and CLR pull-downs, tail on the axis, the two trim arrays |
| pair | four 4/0.5 um fingers in the order A B B A with a shorted dummy at each end |
| switches | input and reference switches, each PMOS in its own well tied to its input side |
| hold | the two 7 x 7 um cap_cmim, top plate on GP and GN |

Every row left of the axis is mirrored to the right, so each device on P's side has its
twin on Q's side at the mirrored place and orientation. Gates drop on metal2 to tracks
above their row and drains and sources to tracks below it. The tracks are metal3 and
a mirrored pair of nets shares one track height. Nets that reach more than one channel
meet on metal4 trunks over the devices, Q's at the mirror of P's, and the four switch
enables have a trunk on each side. Supply contacts drop straight onto the substrate and
well tap strips, which meet the VSS and VCTL trunks at both edges. Every port is
labelled on its metal4 trunk.

## Sign-off

`signoff run signoff/comparator.toml` checks DRC with the kit's KLayout deck, LVS
against `spice/comparator.spice`, and simulates the extracted netlist (capacitance
only) in `benches/comp_offset.sp`, a trim search on the comparator alone, over 12
fixed-seed mismatch samples at tt, slow and fast. Its fault plants a pasted entry in
the mirrored trim list, which LVS must catch. In `signoff/whetcap.toml` the comparator
has the same layout, so every converter bench runs it extracted.
