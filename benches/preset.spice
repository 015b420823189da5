* preset state of the whole-converter benches
* the logic's reset state: every unit in phase 2, capacitors across VOUT, the
* phase-1 shifters off and the phase-2 shifters on; PG is held low through the
* operating point only, so the logic starts from reset
.ic v(vout)={vpre} v(xdut.vtop)={vpre+1.15} v(xdut.pg)=0
.ic v(xdut.xu0.topu)={vpre} v(xdut.xu0.botu)=0 v(xdut.xu0.topl)={vpre} v(xdut.xu0.botl)=0
.ic v(xdut.xu1.topu)={vpre} v(xdut.xu1.botu)=0 v(xdut.xu1.topl)={vpre} v(xdut.xu1.botl)=0
.ic v(xdut.xu2.topu)={vpre} v(xdut.xu2.botu)=0 v(xdut.xu2.topl)={vpre} v(xdut.xu2.botl)=0
.ic v(xdut.xu3.topu)={vpre} v(xdut.xu3.botu)=0 v(xdut.xu3.topl)={vpre} v(xdut.xu3.botl)=0
.ic v(xdut.xls1_0.la)={vpre} v(xdut.xls1_0.lb)={vpre+1.15} v(xdut.xls2_0.la)={vpre} v(xdut.xls2_0.lb)={vpre+1.15}
.ic v(xdut.xls1_1.la)={vpre} v(xdut.xls1_1.lb)={vpre+1.15} v(xdut.xls2_1.la)={vpre} v(xdut.xls2_1.lb)={vpre+1.15}
.ic v(xdut.xls1_2.la)={vpre} v(xdut.xls1_2.lb)={vpre+1.15} v(xdut.xls2_2.la)={vpre} v(xdut.xls2_2.lb)={vpre+1.15}
.ic v(xdut.xls1_3.la)={vpre} v(xdut.xls1_3.lb)={vpre+1.15} v(xdut.xls2_3.la)={vpre} v(xdut.xls2_3.lb)={vpre+1.15}
