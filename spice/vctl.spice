* whetcap control supply

.subckt vctl VIN EN IB VCTL VSS PG

* enable level shift, Q is high while EN is low
XMQU Q EN VIN VIN sg13_hv_pmos w=0.3u l=20u
XMQ Q EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPI P Q VIN VIN sg13_hv_pmos w=1u l=0.5u
XMNI P Q VSS VSS sg13_hv_nmos w=1u l=0.5u

* hold G low for about 100 ns after EN rises, until the bias has settled,
* because the start-up kick of IB would drive G to VIN through the chain
XRHOLD Q QS VSS rppd w=0.5u l=960u
XCHOLD QS VSS cap_cmim w=10u l=10u

* reference: replica gate drop over a PTAT drop and a PMOS source drop
* the PMOS drop has the larger process and temperature spread, and 1.72 mm
* of rppd cancels it to about 10 mV over the corners
XMREF G IB VIN VIN sg13_hv_pmos w=1u l=1u
XMREP G G VR VR sg13_hv_nmos w=2u l=0.5u
XRREF VR NT VSS rppd w=0.5u l=840u
XRREFB NT NA VSS rppd w=0.5u l=880u
XMDP NB VSS NA NA sg13_hv_pmos w=4u l=1u
XMDIO NB NB VSS VSS sg13_hv_nmos w=32u l=1u ng=2
XMGOFF G QS VSS VSS sg13_hv_nmos w=1u l=0.5u
XCG G VSS cap_cmim w=18u l=18u

* follower, 18 times the replica so their densities match near 10 uA of load
XMFOL VIN G VCTL VCTL sg13_hv_nmos w=36u l=0.5u ng=4

* bleed keeps the unloaded output below the stress limit
XMBLEED VCTL NB VSS VSS sg13_hv_nmos w=52u l=1u ng=4

* decoupling, 30 pF
XC1 VCTL VSS cap_cmim w=75u l=67u
XC2 VCTL VSS cap_cmim w=75u l=67u
XC3 VCTL VSS cap_cmim w=75u l=67u
XC4 VCTL VSS cap_cmim w=75u l=67u

* supply-good comparator, trips near 0.95 V at tap NT
XMTAIL TAIL NB VSS VSS sg13_hv_nmos w=8u l=1u
XMCA D VCTL TAIL VSS sg13_hv_nmos w=2u l=1u
XMCB DB NT TAIL VSS sg13_hv_nmos w=2u l=1u
XMLA D DB VIN VIN sg13_hv_pmos w=1u l=1u
XMLB DB DB VIN VIN sg13_hv_pmos w=1u l=1u
* preset D high while EN is low
XMDU D P VIN VIN sg13_hv_pmos w=1u l=0.5u

* second stage to full VIN swing, E is high once VCTL is good
XME E D VIN VIN sg13_hv_pmos w=1u l=0.5u
XMESINK E NB VSS VSS sg13_hv_nmos w=2u l=1u
XMEOFF E QS VSS VSS sg13_hv_nmos w=1u l=0.5u
XMBP BST E VIN VIN sg13_hv_pmos w=1u l=0.5u
XMBN BST E VSS VSS sg13_hv_nmos w=1u l=0.5u

* start-up boost: the reference chain is paralleled by a copy scaled by ten,
* so G and VR charge fast without moving their final values
XMBOOST BO IB VIN VIN sg13_hv_pmos w=10u l=1u ng=2
XMBSW G E BO VIN sg13_hv_pmos w=2u l=0.5u
XMREPB G G VRB VRB sg13_hv_nmos w=20u l=0.5u ng=2
XMSWVR VRB LATEN VR VIN sg13_hv_pmos w=2u l=0.5u
XRREFC VR NRB VSS rppd w=0.5u l=172u
XMSWR NRB LATE NA VSS sg13_hv_nmos w=2u l=0.5u
XMDPB NSW VSS NA NA sg13_hv_pmos w=40u l=1u ng=4
* the copy returns through the main diode, so NB and the comparator tail
* come up with the boost current
XMBOT NSW LATE NB VSS sg13_hv_nmos w=4u l=0.5u

* release the lower half of the copy about 50 ns after the boost current
* stops, so G can only dip and never rise when the boost ends
XMLP LATE E VIN VIN sg13_hv_pmos w=1u l=0.5u
XMLN LATE E VSS VSS sg13_hv_nmos w=0.3u l=12u
XCLATE LATE VSS cap_cmim w=7u l=7u
XMLNP LATEN LATE VIN VIN sg13_hv_pmos w=1u l=0.5u
XMLNN LATEN LATE VSS VSS sg13_hv_nmos w=1u l=0.5u

* PG in the L domain, driven from BST because E can sit slightly above VSS
* during the hold and would leave an HV inverter on VCTL floating
XMPGP GOOD BST VCTL VCTL sg13_hv_pmos w=2u l=0.5u
XMPGN GOOD BST VSS VSS sg13_hv_nmos w=1u l=0.5u
XMIP PGB GOOD VCTL VCTL sg13_lv_pmos w=0.5u l=0.13u
XMIN PGB GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOP PG PGB VCTL VCTL sg13_lv_pmos w=1u l=0.13u
* hold PG low while VCTL is still too low for the lv inverters
XMPGD PG BST VSS VSS sg13_hv_nmos w=1u l=0.5u
XMON PG PGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vctl
