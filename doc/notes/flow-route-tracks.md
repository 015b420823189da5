# Detailed routing on the platform's tracks

The first run of `make logic_flow` took 180 s, of which the detailed router took 136 s.
One Metal3 spacing violation between VDD and the `S[3]` route stayed from the fourth
pass to the 27th, and was cleared only there. The platform's tracks do not follow the
cells' grid. They give the horizontal layers a 0.48 um pitch and the vertical ones
0.42 um, the reverse of the 0.48 um site width and the 0.42 um grid of the 3.78 um rows.

`flow/make_tracks.tcl` now puts Metal1 to Metal5 on the cells' grid (0.48 um across,
0.42 um up), and `flow/fastroute.tcl` leaves 30 % of each layer's tracks to the detailed
router. Routing is now clean after four passes in about 9 s, and the whole flow takes
about 45 s.
