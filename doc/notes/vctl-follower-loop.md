# Control supply: follower with a slow loop

VCTL comes from an sg13_hv NMOS source follower (XMFOL, 288/0.5 um, bulk on VSS) from VIN. Its own output resistance, about Ut/I in weak inversion, carries every fast change of the control load, and 100 pF of thin-oxide PMOS capacitance in accumulation carries the charge of each clock edge. A slow integrator compares FB, 12/19 of VCTL, with VREF and moves the follower's gate, so that the loop removes only the process, temperature and mean-load error. The divider draws 15 uA and is the follower's bleed.

The gate G sits one replica diode (XMREP) above the integrator node X, which is held by CX (1.2 pF). At enable a boost pulls current into G. It passes the diode into CX, so the diode's drop rises with the boost exactly as the follower's drop rises with the charging current of the decoupling, and VCTL follows X up without lagging behind it. The boost fades out on its own just below the set point. PG is set once VCTL passes 0.927 V, and the boost stays available for about 1 us after that, so it can lift VCTL again while the diode's drop settles. The integrator then takes VCTL to 0.95 V from below.

| port | direction | use |
|---|---|---|
| VIN | supply | 2.1 to 2.3 V |
| EN | input | enable, at the CLK level |
| IB | input | gate of the bias block's PMOS mirror |
| VREF | input | 0.600 V |
| VCTL | output | 0.95 V for the comparator, the logic, noc and the drivers |
| VSS | supply | ground |
| PG | output | supply good, in the VCTL domain |

## Results

All figures are schematic, from `signoff sim signoff/whetcap.toml vctl_load` and `vctl_ac` at each corner.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| vctl_min_v, lowest VCTL while PG is high (V) | 0.9293 | 0.9324 | 0.9253 | at least 0.92 |
| vctl_max_v, highest VCTL over the run (V) | 0.9689 | 0.9668 | 0.9710 | at most 0.975 |
| VCTL at the zero-load profile (V) | 0.9487 | 0.9493 | 0.9484 | |
| t_pg_ns, EN to PG | 405 | 500 | 320 | |
| t_pg_restart_ns, EN to PG after the 1 us disable | 459 | 548 | 399 | |
| t_pg_off_ns, EN falling to PG low | 5.6 | 9.0 | 4.2 | |
| pg_off_max_v, PG while EN is low (V) | 0.0002 | 0.0002 | 0.0002 | at most 0.1 |
| iq_ua, stage current from VIN less the current it delivers | 16.9 | 15.2 | 19.0 | |
| pm_min_deg, at 0, 12 and 37 uA | 62.3 | 65.1 | 59.6 | at least 45 |
| crossover at no load (kHz) | 325 | 341 | 310 | |

A start with no load was run in a shortened copy of the deck, with the clock held off until 3 us. Up to 3 us VCTL stayed at or below 0.950, 0.960 and 0.952 V (tt, slow, fast), and PG rose 391, 492 and 309 ns after EN.

The lowest VCTL follows the step from the zero-load to the full-load profile and the highest follows the step back. Both are set by the follower's own drop for a load ratio of about 2, because the loop's crossover (about 330 kHz) is too slow to act within the 100 to 200 ns in which the dip forms. The bleed sets that ratio (note vctl-load-step-bleed).

The testbench loads VCTL with CMOS inverters that charge cap_cmim loads at every rising edge of the 80 MHz clock: 0.16 pF (0.15 pC with the clock gate) from 0.5 to 11.5 us, and 0.33 pF more from 3 to 4.5 us and from 9 to 10 us. Each window starts and ends on a clock edge. The clock stops at 11.5 us, which gives the unloaded interval. EN falls at 6 us and rises at 7 us. The loop gain is opened between FB and the amplifier's input, and the phase is taken as continuous phase from 1 Hz, where the loop gain is real and positive.

## Area

The decoupling is 11600 um2 of gate (4 x 290/10 um), about 0.015 mm2 with its wells and contacts. The same 100 pF of cap_cmim at 1.5 fF/um2 would take about 0.067 mm2. The other capacitors (CX, the G to X capacitor, the two delays) take about 0.003 mm2 of cap_cmim.

## Not run

No mismatch run was made. The integrator's input pair (2/1 um) can move the set point by a few millivolts, which is of the order of the margins above. The crossings of the specification's ranges (fast at 2.1 V, slow at 2.3 V) were not run. The converter's own benches were not run with this stage, because their netlists still give the supply six ports.
