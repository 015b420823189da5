# comparator layout and its picture

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl spice/comparator.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null

# picture for the documents, from the built GDS
layout-png: build/layout/comparator.gds
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds doc/img/comparator_layout.png 900

all: build/layout/comparator.gds
