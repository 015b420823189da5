* loss: the regulate run with an ammeter on every block's supply pins
.include $ROOT/spice/sc_unit.spice
.include $ROOT/build/whetcap_metered.spice
.include $ROOT/benches/sources.spice
Ven en_src 0 {vclk}

XDUT vin vout 0 clk en vref mode13 ready whetcap_metered

* 900 ohm load faded in with READY, as in regulate
Vsense vout ld 0
Bload ld 0 I = v(ld) / 900 * min(1, max(0, (v(ready) - 0.3) / 0.6))
.save i(vsense)

.param vpre=0.89
.include $ROOT/benches/preset.spice

.control
set num_threads=1
tran 1n 3.2u 0 0.2n
rusage time
write loss.raw
.endc
.end
