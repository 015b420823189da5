* output divider
.subckt divider VOUT VSS FB

* rppd legs, 2/3 ratio, 450 kohm in all
* six equal 75 kohm segments (0.5 x 146 um), so the ratio rests on matched units
XRT1 VOUT RT1 VSS rppd w=0.5u l=146u
XRT2 RT1 FB VSS rppd w=0.5u l=146u
XRB1 FB RB1 VSS rppd w=0.5u l=146u
XRB2 RB1 RB2 VSS rppd w=0.5u l=146u
XRB3 RB2 RB3 VSS rppd w=0.5u l=146u
XRB4 RB3 VSS VSS rppd w=0.5u l=146u

* speed-up capacitors, Ctop = 2 Cbot, so FB follows VOUT within a clock
* 1 pF and 0.5 pF of MIM
XCT VOUT FB cap_cmim w=25.8u l=25.8u
XCB FB VSS cap_cmim w=18.25u l=18.25u
.ends divider
