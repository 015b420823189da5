* loadstep: 0.1 to 1 mA in 10 ns
.include $ROOT/benches/drive.spice
Ven en_src 0 {vclk}

* 9 kohm (0.1 mA) faded in when READY rises, 0.9 mA more from 1.8 us with a 10 ns edge
Bload vout 0 I = v(vout) / 9e3 * min(1, max(0, (v(ready) - 0.3) / 0.6))
Istep vout 0 pwl(0 0 1.8u 0 1.81u 0.9m)

* preset low, so that the release toggles bring the output to the set point
.param vpre=0.85
.include $ROOT/benches/preset.spice

.control
set num_threads=1
tran 1n 2.3u 0 0.2n
write loadstep.raw
.endc
.end
