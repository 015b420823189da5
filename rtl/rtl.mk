# control logic

CTRL_CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY  := $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_SPICE    := $(CTRL_CELLS)/spice/sg13g2_stdcell.spice
CTRL_VERILOG  := $(CTRL_CELLS)/verilog/sg13g2_stdcell.v $(CTRL_CELLS)/verilog/sg13g2_udp.v
CTRL_RTL      := rtl/ctrl.sv
CTRL_PORTS    := CLK EN PG DEC MODE13 CAL T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 PRE READY VCTL VSS

# Icarus cannot parse some of the kit's specify paths and says so once a path,
# so its messages go to a log that is shown only when the compile fails.
CTRL_IVERILOG := iverilog -g2012 -gno-specify

# Map for area rather than speed, since every cell runs as transistors in the
# converter benches
CTRL_ABC      := +strash;dc2;dch,-f;map,-a

# Keep three-high stacks out of the mapping. The middle nodes of a series stack
# float when it is off, and the gate edge that turns the outer device off kicks
# them past the rail: a NOR3 reached 1.56 V at slow where two-high stacks stay
# near 1.28 x VCTL.
CTRL_DONT_USE := sg13g2_nor3_* sg13g2_nand3_* sg13g2_nand3b_* sg13g2_nor4_* \
                 sg13g2_nand4_* sg13g2_and3_* sg13g2_and4_* sg13g2_or3_* sg13g2_or4_* \
                 sg13g2_a221oi_* sg13g2_mux4_*

.PHONY: ctrl logic_tb logic_reset

ctrl: build/ctrl.spice build/logic/ctrl_cosim.vvp

# Synthesise to kit cells
build/ctrl.json build/ctrl_gates.v &: $(CTRL_RTL) rtl/rtl.mk
	@mkdir -p build
	@echo "ctrl: synthesising $(CTRL_RTL)"
	TMPDIR=/tmp yosys -q -l build/ctrl_synth.log -p " \
	    read_liberty -lib $(CTRL_LIBERTY); \
	    read_slang $(CTRL_RTL) --top ctrl; \
	    hierarchy -check -top ctrl; \
	    synth -top ctrl -flatten; \
	    dfflibmap -liberty $(CTRL_LIBERTY); \
	    abc -liberty $(CTRL_LIBERTY) -script $(CTRL_ABC) $(addprefix -dont_use ,$(CTRL_DONT_USE)); \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    opt_clean -purge; \
	    check -assert; \
	    tee -o build/ctrl_stat.txt stat -liberty $(CTRL_LIBERTY); \
	    write_json build/ctrl.json; \
	    rename ctrl ctrl_gates; \
	    write_verilog -noattr build/ctrl_gates.v"

# The cells that the mapping used, extracted from the kit's drawn layout with their
# own wiring capacitance. Without it the latch nodes inside the flip-flops carry
# device charge only, and the time step needed trtol = 1 to follow them
# (doc/notes/timestep-latch-outputs.md).
CTRL_MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/ctrl_cells.spice: build/ctrl.json layout/stdcells.tcl scripts/stdcell_netlist.py
	@rm -rf build/stdcells && mkdir -p build/stdcells
	$(eval CTRL_USED := $(shell python3 -c "import json; d = json.load(open('build/ctrl.json')); print(' '.join(sorted({c['type'] for c in d['modules']['ctrl']['cells'].values()})))"))
	CELLS="$(CTRL_USED)" OUT=build/stdcells magic -dnull -noconsole -rcfile $(CTRL_MAGICRC) \
	    layout/stdcells.tcl < /dev/null > build/stdcells/magic.log 2>&1 \
	    || { cat build/stdcells/magic.log >&2; exit 1; }
	python3 scripts/stdcell_netlist.py $(CTRL_SPICE) build/stdcells $@ $(CTRL_USED)

# Write the SPICE subcircuit with the extracted cells it uses
build/ctrl.spice: build/ctrl.json build/ctrl_cells.spice scripts/yosys_to_spice.py
	python3 scripts/yosys_to_spice.py build/ctrl.json build/ctrl_cells.spice $@ \
	    --top ctrl --ports "$(CTRL_PORTS)" --power VCTL --ground VSS

# RTL and gate-level netlist against the reference model
logic_tb: build/ctrl_gates.v
	@mkdir -p build/logic
	$(CTRL_IVERILOG) -o build/logic/ctrl_tb.vvp -s ctrl_tb \
	    tests/logic/ctrl_tb.sv $(CTRL_RTL) build/ctrl_gates.v $(CTRL_VERILOG) \
	    2> build/logic/ctrl_tb.log || { cat build/logic/ctrl_tb.log >&2; exit 1; }
	vvp -n build/logic/ctrl_tb.vvp

# The gate netlist compiled for the comp_cal bench, which runs the logic in Icarus
# through ngspice's d_cosim (benches/comp_cal.sp)
build/logic/ctrl_cosim.vvp: benches/ctrl_cosim.v build/ctrl_gates.v
	@mkdir -p build/logic
	$(CTRL_IVERILOG) -o $@ -s ctrl_cosim benches/ctrl_cosim.v build/ctrl_gates.v $(CTRL_VERILOG) \
	    2> build/logic/ctrl_cosim.log || { cat build/logic/ctrl_cosim.log >&2; exit 1; }

# Gate-level netlist from unknown flip-flop states through reset
logic_reset: build/ctrl_gates.v
	@mkdir -p build/logic
	$(CTRL_IVERILOG) -o build/logic/ctrl_reset_tb.vvp -s ctrl_reset_tb \
	    tests/logic/ctrl_reset_tb.sv build/ctrl_gates.v $(CTRL_VERILOG) \
	    2> build/logic/ctrl_reset_tb.log || { cat build/logic/ctrl_reset_tb.log >&2; exit 1; }
	vvp -n build/logic/ctrl_reset_tb.vvp
