* startup: enable, disable at 1.6 us, restart at 2.4 us, at 1 mA
.include $ROOT/benches/drive.spice
Ven en_src 0 pwl(0 0 10n 0 10.1n {vclk} 1.61u {vclk} 1.6101u 0 2.41u 0 2.4101u {vclk})
Rload vout 0 900

.control
set num_threads=1
tran 1n 3.4u 0 0.2n
rusage time
write startup.raw
.endc
.end
