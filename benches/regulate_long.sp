* regulate_long: whetcap at 1 mA from an enable edge, 4 us of regulation
.include $ROOT/benches/drive.spice
Ven en_src 0 pwl(0 0 10n 0 10.1n {vclk})

* 1 mA sink from enable on, falling to zero below 0.2 V as a real load's
* compliance does, so that it cannot pull VOUT below ground during the start
Vsense vout ld 0
Bload ld 0 I = 1m * min(1, max(0, v(ld) / 0.2))
.save i(vsense)

.control
set num_threads=1
tran 1n 5.8u 0 0.2n
rusage time
write regulate_long.raw
.endc
.end
