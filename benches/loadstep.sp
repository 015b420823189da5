* loadstep: 0.1 to 1 mA in 10 ns
.include $ROOT/benches/drive.spice
Ven en_src 0 {vclk}

* 9 kohm (0.1 mA) faded in when READY rises, 0.9 mA more from tstep with a 10 ns edge
* tstep is swept outside CI over clock phases and pointer positions; the post reads
* it as SIGNOFF_TSTEP
.param tstep=1.802u
Bload vout 0 I = v(vout) / 9e3 * min(1, max(0, (v(ready) - 0.3) / 0.6))
Istep vout 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.9m)

* preset low, so that the release toggles bring the output to the set point
.param vpre=0.85
.include $ROOT/benches/preset.spice

.control
set num_threads=1
tran 1n 2.3u 0 0.2n
rusage time
write loadstep.raw
.endc
.end
