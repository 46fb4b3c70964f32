PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := tamsa_sampler tamsa_ota tamsa_lvtail tamsa_cmfb tamsa_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/tamsa.toml
PYTHON ?= python3
VENV := build/venv

.PHONY: all netlist sim test crossings signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable HOME/.xschem and an in-memory undo when runs overlap
build/netlist/%.spice: schematic/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

sim: netlist
	signoff sim $(CONFIG) function --corner tt --samples 0

# numpy and pytest from PyPI, so that a fresh clone tests itself
$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q meas/tests

# each block's shortest bench at the crossings that no CI corner covers, into doc/crossings.md
crossings: netlist $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" tclsh crossings/crossings.tcl

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn OTA from its Magic script; magic exits 0 on a script error, so the GDS must appear
.PHONY: layout layout-png
layout: build/layout/tamsa_ota.gds

build/layout/tamsa_ota.gds: layout/tamsa_ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/tamsa_ota.tcl < /dev/null > build/layout/tamsa_ota.log 2>&1
	@test -s $@ || { cat build/layout/tamsa_ota.log; exit 1; }

layout-png: doc/tamsa_ota_layout.png

doc/tamsa_ota_layout.png: build/layout/tamsa_ota.gds layout/png.py
	$$PYTHON_EXE layout/png.py $< $@ 500

# drawn tail source from its Magic script
layout: build/layout/tamsa_lvtail.gds

build/layout/tamsa_lvtail.gds: layout/tamsa_lvtail.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/tamsa_lvtail.tcl < /dev/null > build/layout/tamsa_lvtail.log 2>&1
	@test -s $@ || { cat build/layout/tamsa_lvtail.log; exit 1; }

layout-png: doc/tamsa_lvtail_layout.png

doc/tamsa_lvtail_layout.png: build/layout/tamsa_lvtail.gds layout/png.py
	$$PYTHON_EXE layout/png.py $< $@ 400
