* regulate: whetcap at 1 mA
.include $ROOT/benches/drive.spice
Ven en_src 0 {vclk}

* 900 ohm load, faded in over about 1 ns when READY rises, so that calibration
* starts from the preset; a smooth control, since an ideal switch stalls the
* time step when the comparator resolves slowly
* rload is swept outside CI for the output capability
.param rload=900
Vsense vout ld 0
Bload ld 0 I = v(ld) / {rload} * min(1, max(0, (v(ready) - 0.3) / 0.6))
.save i(vsense)

* reset state near the set point (benches/preset.spice); PG is held low
* only through the operating point, so the logic starts from reset
* Preset 10 mV under the set point, because with FB exactly at VREF every
* strobe before READY resolves from balance and the time step collapsed.
.param vpre=0.89
.include $ROOT/benches/preset.spice

.control
set num_threads=1
tran 1n 2.1u 0 0.2n
rusage time
write regulate.raw
.endc
.end
