# whetcap build

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup test regulate clean
all: ctrl

include rtl/rtl.mk
include flow/flow.mk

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
	signoff sim long/whetcap_long.toml idle_long --corner tt | tee build/idle_long.txt
	signoff sim signoff/whetcap.toml idle --corner tt | tee build/idle_short.txt
	$(PYTHON) scripts/idle_check.py build/idle_short.txt build/idle_long.txt > doc/records/idle_check.md
