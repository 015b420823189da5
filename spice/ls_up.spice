* capacitive level shifter
.subckt ls_up IN INB VCTL VSS VTOP VOUT OUT OUTB
* VCTL and VSS carry no device here: the L-side drive is the noc's output stage.

* coupling capacitors, L edges onto the H latch
* 7 x 7 um MIM (74 fF) against about 8 fF on each latch node, so a 0.95 V edge
* moves a node by about 0.85 V and flips the latch at once; 4 x 4 um moved it only
* 0.5 V at VCTL = 0.95 V and left the phase-2 latch unflipped; MIM, because a gate
* oxide across the domains would see up to VTOP; top plate on the latch side, where
* parasitics cost coupling
XCCA LA IN cap_cmim w=7u l=7u
XCCB LB INB cap_cmim w=7u l=7u

* latch in H, cross-coupled
* minimum devices, so each latch node carries only about 4 fF and a coupled
* edge moves it well past the trip point at the slow corner; symmetric, so
* that both directions flip equally fast, and biased by the caps below so
* that it powers up with LA low, OUT low and OUTB high
XMLAP LA LB VTOP VTOP sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLAN LA LB VOUT VOUT sg13_lv_nmos w=0.15u l=0.13u ng=1
XMLBP LB LA VTOP VTOP sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLBN LB LA VOUT VOUT sg13_lv_nmos w=0.15u l=0.13u ng=1

* power-up bias caps, 1.5 fF each
* LA follows VOUT and LB follows VTOP while the H rail comes up
XCUA LA VOUT cparasitic c=1.5f
XCUB LB VTOP cparasitic c=1.5f

* output inverters, each drives the gate drivers of two sc_cells and their wiring
XMOP OUT LB VTOP VTOP sg13_lv_pmos w=0.6u l=0.13u ng=1
XMON OUT LB VOUT VOUT sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOBP OUTB LA VTOP VTOP sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOBN OUTB LA VOUT VOUT sg13_lv_nmos w=0.3u l=0.13u ng=1
XCWO OUT VSS cparasitic c=15f
XCWOB OUTB VSS cparasitic c=15f
.ends ls_up
