# Gate range at the slow corner

The gate follower can pull G down only to O + Vsg of the follower, and O stops at VSS. With the 1/67 pass diode the follower carries about 45 uA at 3 mA. With an 8 um follower, G then stopped at 1.10 V at the slow corner and the pass delivered 2.7 mA. VTOP collapsed during the 3 mA demand step (VTOP - VOUT fell to -0.42 V, a sag of 1.52 V).

The follower is now 12 um wide, and G reaches 1.05 V. The sag at the slow corner is 0.31 V. A 16 um follower lowers G further but raises the loop gain at 1.5 mA, and the margin at tt falls to 47 deg.
