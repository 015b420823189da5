* converter unit
.subckt sc_unit VTOP VOUT VCTL VSS P1H P2H P1L P2L EN13
* upper cell, its NXT is the lower cell's TOP
XU VTOP VOUT VCTL VSS TOPU BOTU TOPL P1H P2H P1L P2L EN13 sc_cell
* lower cell, link held off by tying NXT to its own TOP
XL VTOP VOUT VCTL VSS TOPL BOTL TOPL P1H P2H P1L P2L EN13 sc_cell
.ends sc_unit
