# whetcap build

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all test clean
all: ctrl

include rtl/rtl.mk

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# node list that the stress figure reads, for the whole-converter decks
build/whetcap_save.spice: spice/*.spice build/ctrl.spice meas/*.py
	mkdir -p build
	$(PYTHON) -m meas.savelist spice/*.spice build/ctrl.spice > $@.tmp && mv $@.tmp $@

all: build/whetcap_save.spice
