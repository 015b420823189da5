* model: control supply and top rail
.param vcontrol_load=39k ilow=0.1m ihigh=0.55m tstep=1.5u

* supply through 0.5 ohm and 1 nH, enable through 50 ohm, reference through 1 kohm
Vvin vin_src 0 {vdd}
Rvin vin_src vin_l 0.5
Lvin vin_l vin 1n
Ven en_src 0 {vclk}
Ren en_src en 50
Vvref vref_src 0 0.6
Rvref vref_src vref 1k
XCREF vref 0 cap_cmim w=25.8u l=25.8u

* output held at the set point
Vout vout_src 0 0.9
Rout vout_src vout 0.5

XBIAS vin en 0 ib bias
XVCTL vin en ib vref vctl 0 pg vctl
XLIM vin vout vtop vref en ib 0 limiter

* control load, about 30 uA at 1.17 V: comparator, drivers and logic at 1 mA
Rload vctl 0 {vcontrol_load}

* demand on the top rail, which flows on to VOUT as through the flying capacitors
* 0.55 mA is about what the rail carries at 1 mA out. The step shows the loop's pace,
* and the level is read 3 us after it.
Itop vtop vout pwl(0 {ilow} {tstep} {ilow} {tstep+10n} {ihigh})

.control
set num_threads=1
save v(vctl) v(vtop) v(vout) i(vvin)
tran 1n 4.5u 0 1n
write model_supply.raw
meas tran vctl_mean avg v(vctl) from=1u to=1.5u
echo model_supply: vctl $&vctl_mean V
.endc
.end
