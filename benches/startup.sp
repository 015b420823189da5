* startup: enable, disable at 3 us, restart at 4 us, at 1 mA
.include $ROOT/benches/drive.spice
Ven en_src 0 pwl(0 0 10n 0 10.1n {vclk} 3.01u {vclk} 3.0101u 0 4.01u 0 4.0101u {vclk})
Rload vout 0 900

.control
set num_threads=1
tran 1n 4.8u 0 0.2n
write startup.raw
.endc
.end
