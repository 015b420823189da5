* converter bench sources
* supply, 0.5 ohm and 1 nH
Vvin vin_src 0 {vdd}
Rvin vin_src vin_l 0.5
Lvin vin_l vin 1n

* clock and mode from the second supply, 50 ohm, 100 ps edges
Vclk clk_src 0 pulse(0 {vclk} 2n 100p 100p 6.15n 12.5n)
Rclk clk_src clk 50
Vmode mode_src 0 0
Rmode mode_src mode13 50
Ren en_src en 50

* reference, 1 kohm
Vvref vref_src 0 0.6
Rvref vref_src vref 1k

Cready ready 0 10f

.save v(vout) v(ready) v(vin) v(clk_src) v(en_src) v(mode_src) v(vref_src)
.save i(vvin) i(vclk) i(ven) i(vmode) i(vvref)
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.vtop) v(xdut.vctl) v(xdut.fb)
