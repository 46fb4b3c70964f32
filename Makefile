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

sim: netlist layout
	signoff sim $(CONFIG) function --corner tt --samples 0 -j 2
	$(MAKE) --no-print-directory $(VENV)/plots
	$(VENV)/bin/python doc/plots.py --run function=build/signoff/tamsa.sim.function \
	  --command 'function=signoff sim $(CONFIG) function --corner tt --samples 0 -j 2' held

# numpy and pytest from PyPI, so that a fresh clone tests itself
$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q meas/tests

# each block's shortest bench, window and stress at the crossings that no CI corner covers, into
# doc/crossings.md (CROSSINGS_ARGS='--schematic -j 2' simulates the drawn blocks from their schematics)
CROSSINGS_ARGS ?= -j 2
crossings: netlist $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" tclsh crossings/crossings.tcl $(CROSSINGS_ARGS)

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn OTA from its Magic script; magic exits 0 on a script error, so the GDS and LEF must appear
.PHONY: layout layout-png
layout: build/layout/tamsa_ota.gds

build/layout/tamsa_ota.gds: layout/tamsa_ota.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/tamsa_ota.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/tamsa_ota.tcl < /dev/null > build/layout/tamsa_ota.log 2>&1
	@test -s $@ -a -s build/layout/tamsa_ota.lef || { cat build/layout/tamsa_ota.log; exit 1; }

layout-png: doc/tamsa_ota_layout.png

doc/tamsa_ota_layout.png: build/layout/tamsa_ota.gds layout/png.py
	$$PYTHON_EXE layout/png.py $< $@ 500

# drawn tail source from its Magic script
layout: build/layout/tamsa_lvtail.gds

build/layout/tamsa_lvtail.gds: layout/tamsa_lvtail.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/tamsa_lvtail.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/tamsa_lvtail.tcl < /dev/null > build/layout/tamsa_lvtail.log 2>&1
	@test -s $@ -a -s build/layout/tamsa_lvtail.lef || { cat build/layout/tamsa_lvtail.log; exit 1; }

layout-png: doc/tamsa_lvtail_layout.png

doc/tamsa_lvtail_layout.png: build/layout/tamsa_lvtail.gds layout/png.py
	$$PYTHON_EXE layout/png.py $< $@ 400

# each layout script on a copy, then each planted case in tests/cases, which must stop it
.PHONY: layout-test
test: layout-test

layout-test:
	tclsh layout/test.tcl

# datasheet plots at tt, each from its own signoff sim run under build/plots; PLOTS picks a subset
PLOTS ?= settling spectrum tail loops offset
PLOT_RUNS_settling := settle
PLOT_RUNS_spectrum := sfdr
PLOT_RUNS_tail := tail
PLOT_RUNS_loops := dmloop cmloop tailloop
PLOT_RUNS_offset := offset
PLOT_CONFIG_tail := signoff/tamsa_lvtail.toml
PLOT_SAMPLES_offset := 40
PLOT_INPUTS := $(NETLISTS) build/layout/tamsa_ota.gds build/layout/tamsa_lvtail.gds \
  signoff/tamsa.toml signoff/tamsa_lvtail.toml spice/tamsa.sp \
  $(wildcard benches/*.inc) meas/record.py meas/held.py meas/sfdr.py meas/tail.py meas/tailloop.py
PLOT_COMMAND = signoff sim $(or $(PLOT_CONFIG_$*),$(CONFIG)) $* --corner tt \
  --samples $(or $(PLOT_SAMPLES_$*),0) -j 2 --out build/plots/$*

.PHONY: plots
plots: $(VENV)/plots $(foreach plot,$(PLOTS),$(PLOT_RUNS_$(plot):%=build/plots/%.done))
	$(VENV)/bin/python doc/plots.py --runs build/plots --records build/records $(PLOTS)

# one simulation run at a time, each on two cores
.NOTPARALLEL: plots

$(VENV)/plots: $(VENV)/ready
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# the stamp holds the command, which each plot's caption names
build/plots/%.done: benches/%.sp $(PLOT_INPUTS)
	@mkdir -p build/plots
	@rm -f $@
	$(PLOT_COMMAND) > build/plots/$*.log 2>&1 || { cat build/plots/$*.log; exit 1; }
	@cat build/plots/$*.log
	@echo '$(PLOT_COMMAND)' > $@

# low-voltage tail against a plain tail, each in a copy under build/compare, into doc/compare.md;
# cm_shift runs at tt and at COMPARE_CORNERS
COMPARE_CORNERS ?= ss_cold
.PHONY: compare
compare: $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" tclsh compare/compare.tcl $(COMPARE_CORNERS)

# real-number model: its testbench on the model and on each planted bug in tests/cases
.PHONY: model-test spectrum linearity cmsweep
test: model-test

model-test:
	tclsh model/test.tcl

# Long records of the model, into doc/records.md. Each corner's parameters come from the model
# bench's run at that corner; MODEL_PARAMS=FILE runs every corner on one file instead. signoff
# sim exits 1 on a missed row, whose parameters still serve, so only a missing file stops here.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold fs_hot
MODEL_PARAMS ?=
RECORD_FILES = $(RECORD_CORNERS:%=build/records/%/model_params.txt)
RECORD_PARAMS = $(foreach corner,$(RECORD_CORNERS),\
  $(corner)=$(or $(MODEL_PARAMS),build/records/$(corner)/model_params.txt))
RECORD_ORIGIN = $(if $(MODEL_PARAMS),$(MODEL_PARAMS) at every corner (not from a model bench run),\
  the model bench's run at each corner (signoff sim $(CONFIG) model --corner CORNER --samples 0\
  --out build/records/CORNER))

build/records/%/model_params.txt: $(NETLISTS) build/layout/tamsa_ota.gds build/layout/tamsa_lvtail.gds
	-signoff sim $(CONFIG) model --corner $* --samples 0 -j 2 --out $(@D)
	@found=$$(find $(@D) -mindepth 2 -name model_params.txt); \
	test "$$(echo $$found | wc -w)" -eq 1 || \
	  { echo "$(@D): one model_params.txt expected in the model bench's run, found '$$found'" >&2; exit 1; }; \
	cp $$found $@

spectrum linearity cmsweep: $(VENV)/ready
	$(if $(MODEL_PARAMS),,-$(MAKE) --no-print-directory $(RECORD_FILES))
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" tclsh model/records.tcl $@ --doc doc/records.md \
	  --origin "$(strip $(RECORD_ORIGIN))" $(RECORD_PARAMS)

# README's results tables, doc/corners.md and the datasheet's generated tables from the signoff
# runs in DOC_DIR (build/signoff after .ci/run); DOC_RUN names that run in the documents
DOC_DIR ?= build/signoff
DOC_RUN ?= the runs in $(DOC_DIR)
DOC_VALUES = tamsa=$(DOC_DIR)/tamsa/spec/values.csv,tamsa_ota=$(DOC_DIR)/tamsa_ota/spec/values.csv,tamsa_lvtail=$(DOC_DIR)/tamsa_lvtail/spec/values.csv
.PHONY: docs
docs:
	$(PYTHON) doc/results.py '$(DOC_VALUES)' '$(DOC_RUN)'
	$(PYTHON) doc/corners.py '$(DOC_VALUES)' '$(DOC_RUN)'
	$(PYTHON) doc/datasheet.py '$(DOC_VALUES)' '$(DOC_RUN)' $(DOC_DIR)/tamsa '$(DOC_RUN)'
