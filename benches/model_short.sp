* model: short whetcap run at 1 mA
.include $ROOT/benches/drive.spice
Ven en_src 0 {vclk}

* 900 ohm load, switched in when READY rises so that calibration starts from the preset
Vsense vout ld 0
Rload ld ldsw 900
Sload ldsw 0 ready 0 swload
.model swload sw vt={vclk/2} vh=0.05 ron=0.1 roff=1e9
.save i(vsense)

* converter's own steady state, as in regulate
.param vpre=0.9
.include $ROOT/benches/preset.spice

* READY rises near 0.55 us, and the mean is taken from 0.15 to 0.75 us after it
.control
set num_threads=1
tran 1n 1.45u 0 0.2n
write model_short.raw
.endc
.end
