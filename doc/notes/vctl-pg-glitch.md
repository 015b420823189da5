# PG glitch during the VCTL ramp

PG rose with VCTL at about 0.4 V during the start-up ramp. The HV inverter that drove it was powered from VCTL, and its input E sat near 0.25 V during the hold, so both of its devices were off and its output floated.

PG is now driven from BST, the full VIN-swing complement of E, and an HV NMOS holds PG low while BST is high. PG stays below 0.15 V until the comparator trips.
