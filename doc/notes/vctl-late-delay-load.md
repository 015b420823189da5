# Boost delay loading the comparator output

The delay that keeps the boost running after PG was first an rppd and cap_cmim hung on E. In a shortened copy of the `vctl_load` deck at tt, E rose over 4 us and PG came 4.95 us after EN, because the 500 kohm to the delay capacitor drew several microamperes from the comparator's 0.5 uA output.

The delay is now driven from BST, the buffered complement of E, and LATE is one inverter after it. A PMOS (XMLRST) resets the delay at once when E falls, so a restart after a short disable gets the whole boost.
