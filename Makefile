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
