* startup_zero_load: enable with no load, disable for 1 us, restart
.include $ROOT/benches/drive.spice
Ven en_src 0 pwl(0 0 10n 0 10.1n {vclk} 1.71u {vclk} 1.7101u 0 2.71u 0 2.7101u {vclk})

.control
set num_threads=1
tran 1n 4.1u 0 0.2n
rusage time
write startup_zero_load.raw
.endc
.end
