* startup_scrambled: the startup run with every flip-flop and clock-gate latch scrambled
.include $ROOT/benches/drive.spice
Ven en_src 0 pwl(0 0 10n 0 10.1n {vclk} 3.01u {vclk} 3.0101u 0 4.01u 0 4.0101u {vclk})
Rload vout 0 900

* written by make from build/ctrl.spice (scripts/scramble_ic.py)
.include $ROOT/build/scrambled_ic.spice

.control
set num_threads=1
tran 1n 4.8u 0 0.2n
rusage time
write startup_scrambled.raw
.endc
.end
