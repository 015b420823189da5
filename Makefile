# whetcap build

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup test regulate clean
all: ctrl

include rtl/rtl.mk
include flow/flow.mk
include layout/layout.mk

# Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

# main job: the converter at 1 mA at the typical corner
regulate: setup all
	signoff sim signoff/whetcap.toml regulate --corner tt

clean:
	rm -rf build

# node list that the stress figure reads, for the whole-converter decks
build/whetcap_save.spice: spice/*.spice build/ctrl.spice meas/*.py
	mkdir -p build
	$(PYTHON) -m meas.savelist spice/*.spice build/ctrl.spice > $@.tmp && mv $@.tmp $@

all: build/whetcap_save.spice

# zero-load current of the short decomposition checked against a 40 us run (about
# 200 CPU-minutes); the result is recorded in doc/records/idle_check.md
idle-check: setup all
	mkdir -p doc/records
	signoff sim long/whetcap_long.toml idle_long --corner tt --out build/idle_long | tee build/idle_long.txt
	signoff sim signoff/whetcap.toml idle --corner tt --out build/idle_short | tee build/idle_short.txt
	$(PYTHON) scripts/idle_check.py build/idle_short.txt build/idle_long.txt > doc/records/idle_check.md

# runs outside CI, each written to doc/records/ by scripts/record_runs.py; JOBS sets
# how many run at once
JOBS ?= 2
RECORD := $(PYTHON) scripts/record_runs.py --jobs $(JOBS)
LONG := long/whetcap_long.toml
CROSSINGS := slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
BLOCK_BENCHES := bias_startup vctl_load limiter_tran shunt_tran comp_trim regulate
STEP_TIMES := 1.802u 1.80513u 1.80825u 1.81138u 1.902u 1.90513u 1.90825u 1.91138u

.PHONY: idle-check crossings slow-hot loadstep-sweep startup-scrambled loss-breakdown ripple-long \
	loadstep-slow-hot

# each block's shortest bench, and the converter's regulate, at the crossings of the
# specification's ranges that no locked corner names
crossings: setup all
	mkdir -p doc/records
	$(RECORD) --title "Crossings of the operating ranges" --output doc/records/crossings.md \
	    --note "Corners: slow and cold at 2.3 V, fast and hot at 2.1 V, and slow transistors with fast passives and the reverse (long/whetcap_long.toml)." \
	    $(foreach c,$(CROSSINGS),$(foreach b,$(BLOCK_BENCHES),$(LONG):$(b):$(c)))

# the ripple over 4 us of regulation from an enable edge, long enough for the loop's
# widest steady pattern, at typical and at the crossings where it was found
RIPPLE_CORNERS := tt slow_cold_high fast_cold_high slow fast

ripple-long: setup all
	mkdir -p doc/records
	$(RECORD) --title "Ripple over 4 us of regulation" --output doc/records/ripple_long.md \
	    --note "Each run starts from an enable edge with a 1 mA sink and takes the ripple from 0.5 to 4.5 us after READY (long/whetcap_long.toml)." \
	    $(foreach c,$(RIPPLE_CORNERS),$(LONG):regulate_long:$(c))

# the top netlist with ammeters, for the loss breakdown
build/whetcap_metered.spice: spice/whetcap.spice scripts/meter_netlist.py
	$(PYTHON) scripts/meter_netlist.py spice/whetcap.spice > $@.tmp && mv $@.tmp $@

all: build/whetcap_metered.spice

loss-breakdown: setup all
	mkdir -p doc/records
	signoff sim $(LONG) loss --corner tt --out build/loss | tee build/loss.txt
	$(PYTHON) -m meas.loss --folder build/loss/spec/loss/tt --markdown doc/records/loss_breakdown.md \
	    --run "make loss-breakdown (signoff sim of the loss bench at tt, schematic) at commit $$(git describe --always --dirty)"

# the largest load held at 0.88 V at the weakest switches: 1.3 mA is 677 ohm at 0.88 V
slow-hot: setup all
	mkdir -p doc/records
	$(RECORD) --title "Output capability at slow transistors and 105 C" --output doc/records/slow_hot.md \
	    $(LONG):regulate:slow_hot $(LONG):regulate:slow_hot:rload=677 $(LONG):regulate:slow:rload=677

# the load step where the limiter's pass is weakest (ss, 2.1 V, 105 C)
loadstep-slow-hot: setup all
	mkdir -p doc/records
	$(RECORD) --title "Load step at slow transistors and 105 C" --output doc/records/loadstep_slow_hot.md \
	    --note "The CI bench loadstep at ss, 2.1 V, 105 C with the slow corner's passives (long/whetcap_long.toml, row undershoot_slow_hot)." \
	    $(LONG):loadstep:slow_hot

loadstep-sweep: setup all
	mkdir -p doc/records
	$(RECORD) --title "Load step instant" --output doc/records/loadstep_sweep.md \
	    --note "Steps at four phases of the clock (0, 3.1, 6.3 and 9.4 ns after a rising edge) at two instants 100 ns apart, so at two round-robin positions; the CI bench runs the worst." \
	    $(foreach t,$(STEP_TIMES),$(LONG):loadstep:tt:tstep=$(t))

startup-scrambled: setup all
	mkdir -p doc/records
	$(RECORD) --title "Start-up from scrambled flip-flop states" --output doc/records/startup_scrambled.md \
	    $(LONG):startup_scrambled:tt

# flip-flop and clock-gate latch states for the scrambled start
build/scrambled_ic.spice: build/ctrl.spice scripts/scramble_ic.py
	$(PYTHON) scripts/scramble_ic.py build/ctrl.spice > $@.tmp && mv $@.tmp $@

all: build/scrambled_ic.spice
