# vctl corner spread

With an NMOS diode under the PTAT drop, VR ran from 1.11 V at slow to 1.18 V at fast, because the PTAT drop over-compensated the NMOS threshold spread. Under a 45 uA load the slow corner then fell below 1.05 V.

A PMOS source drop (XMDP, gate at VSS) replaced the diode. Its spread over the corners is larger, and 1.72 mm of rppd cancels it to about 10 mV (1.16 to 1.17 V). An NMOS diode below it (XMDIO) still gives the bias for the bleed and the comparator.
