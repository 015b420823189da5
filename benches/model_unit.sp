* model: unit charge packets
.include $ROOT/spice/sc_unit.spice

* VCTL as the model bench finds it in the model_supply run, or this default by hand
.param vcontrol={vdd-1.05}
.param vset=0.9 vlow=0.8 vlim=1.15 thalf=200n
.csparam thalf_s={thalf}

* rails held stiff, so each toggle settles to its full packet
* They move to the lower set point together in phase 1, so the second pair of toggles
* swings the capacitors by 0.1 V more and separates the plate parasitics from C.
Vtop vtop_src 0 pwl(0 {vset+vlim} {40n+2*thalf} {vset+vlim} {60n+2*thalf} {vlow+vlim})
Rtop vtop_src vtop 0.5
Vout vout_src 0 pwl(0 {vset} {40n+2*thalf} {vset} {60n+2*thalf} {vlow})
Rout vout_src vout 0.5
Vctl vctl_src 0 {vcontrol}
Rctl vctl_src vctl 0.5

* enable at 5 ns in phase 1, then one toggle each way at each set point
* 50 ohm and 100 ps edges
Von on_src 0 pwl(0 0 5n 0 5.1n {vcontrol})
Ron on_src on 50
Vs s_src 0 pwl(0 {vcontrol} 20n {vcontrol} 20.1n 0 {20n+thalf} 0 {20.1n+thalf} {vcontrol}
+ {80n+2*thalf} {vcontrol} {80.1n+2*thalf} 0 {80n+3*thalf} 0 {80.1n+3*thalf} {vcontrol})
Rs s_src s 50
Vmode mode 0 0

* one unit with its own phase generator and level shifters
XNOC s on vctl 0 p1 p1b p2 p2b noc
XLS1 p1 p1b vctl 0 vtop vout p1h p1hb ls_up
XLS2 p2 p2b vctl 0 vtop vout p2h p2hb ls_up
XU vtop vout vctl 0 p1h p2h p1 p2 mode sc_unit

* latches off and capacitors charged as in phase 1
.ic v(xls1.la)={vset} v(p1hb)={vset+vlim} v(xls2.la)={vset} v(p2hb)={vset+vlim}
.ic v(xu.topu)={vset+vlim} v(xu.botu)={vset} v(xu.topl)={vset+vlim} v(xu.botl)={vset}

.control
set num_threads=1
save v(s) v(xu.topu) v(xu.botu) i(vout) i(vtop) i(vctl)
let tstop = 80e-9 + 4 * thalf_s
tran 0.1n $&tstop 0 0.1n
write model_unit.raw
.endc
.end
