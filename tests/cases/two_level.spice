* two-level netlist for the stress check
.subckt pair a b c vss
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u
XM2 c b a vss sg13_lv_pmos
+ w=2u l=0.13u
XR1 a c vss rppd w=0.5u l=5u
.ends pair
.subckt top in out vss
X1 in mid out vss pair
XH1 in out mid vss sg13_hv_nmos w=1u l=0.45u
.ends top
XDUT n1 n2 0 top
