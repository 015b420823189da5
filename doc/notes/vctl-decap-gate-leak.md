# Gate leakage of the decoupling

The first decoupling was 12000 um2 of sg13_lv_nmos in inversion. At fast and 105 C the stage drew 15.7 uA from VIN with no load in a shortened copy of the `vctl_load` deck, against 6.8 uA at tt. An operating-point run of one 100 um2 device at 0.95 V gave 10.6 nA of gate current at tt and 68.9 nA at fast, about 8 uA for the array.

The decoupling is now sg13_lv_pmos in accumulation (gate on VCTL, source, drain and bulk on VSS). The same run gave 0.87 pF and well under 1 nA for 100 um2 at every corner, against 1.25 pF for the NMOS.
