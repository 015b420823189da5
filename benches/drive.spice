* converter bench drive
.include $ROOT/spice/sc_unit.spice
.include $ROOT/spice/whetcap.spice
.include $ROOT/build/whetcap_save.spice
.include $ROOT/benches/sources.spice

XDUT vin vout 0 clk en vref mode13 ready whetcap
