* idle_long: zero load for 40 us, several fires
.include $ROOT/benches/drive.spice
Ven en_src 0 {vclk}

* preset so that after the two release toggles the output sits just above its set point
.param vpre=0.83
.include $ROOT/benches/preset.spice

.control
set num_threads=1
tran 1n 40.6u 0 0.2n
rusage time
write idle_long.raw
.endc
.end
