# SYLMAC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sylmac.toml

CELLS := bitcell10t precharge wl_driver write_driver sample_switch dac_switch comparator
NETLISTS := $(CELLS:%=build/spice/%.spice)
STIMULI := function dotproduct latency power standby readback ripple sign_mismatch

.PHONY: all setup netlists stimulus metered layout layout-png test sweep cell-current crossings model-report plots signoff clean

all: netlists stimulus metered layout

netlists: $(NETLISTS)

# Netlist one leaf cell; undo_type memory keeps parallel runs from failing.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# Top level with a 0 V meter on each block's supply pins, for the power bench's split by block
metered: build/spice/sylmac_metered.spice

build/spice/sylmac_metered.spice: spice/sylmac.spice benches/include/sylmac_bench.spice sylmac/metered.py
	$(PYTHON) -m sylmac.metered

# Column layout (bitcell10t, precharge, column) and the wordline array beside it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/column.mag build/layout/wl_array.mag

build/layout/column.mag: layout/column.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s $@

# The column script empties build/layout, so the array is drawn after it
build/layout/wl_array.mag: layout/wl_array.tcl build/layout/column.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/wl_array.log 2>&1 || { cat build/wl_array.log; exit 1; }
	@test -s $@

# Pictures of the drawn column and wordline array for the docs
PYTHON_EXE ?= /opt/eda/bin/python3
layout-png: layout
	$(SIGNOFF) extract signoff/column.toml column wl_array
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/column.gds doc/figures/column_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/wl_array.gds doc/figures/wl_array_layout.png wl_array

# Pin stimulus and schedules of the whole-circuit benches
stimulus: $(STIMULI:%=build/stimulus/%.json)

build/stimulus/%.json: sylmac/stimulus.py
	$(PYTHON) -m sylmac.stimulus build/stimulus $*

# Python packages that the measurement code, the figure script and their tests import
setup:
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages numpy scipy pytest matplotlib

# Measurement tests and the sequencer benches
test: setup all cosim
	$(PYTHON) -m pytest -q tests
	@tb/run_logic.sh

# Conversion sweep over the 33 dot products at the typical corner
sweep: setup all cosim
	$(SIGNOFF) sim $(CONFIG) dotproduct --corner tt

# Cell read current, spread and hold margin; too long for CI
cell-current: netlists
	@for corner in tt ss ff sf fs; do $(SIGNOFF) sim $(CONFIG) cell_current --corner $$corner | head -1; done
	@for corner in sf ff; do $(SIGNOFF) sim $(CONFIG) cell_current --corner $$corner --at vdd=1.62 | head -1; done
	@$(SIGNOFF) sim $(CONFIG) cell_spread --corner tt --samples 5 | head -1

# Block benches at the crossings of the specification's ranges; too long for CI
CROSSINGS := ss_cold_high ff_hot_low ff_rc_high ss_rc_low sf_cold_low fs_hot_high
CROSSING_BENCHES := cell_current write_ratio access lsb cdac comparator rail hold sign_mismatch
crossings: netlists
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner | head -1; done; done

# Model bench at every corner, then the model's code errors over random patterns; too long for CI
MODEL_CORNERS := tt ss ff sf fs
MODEL_RUNS := build/signoff/sylmac.sim.model/spec/model
model-report: setup all
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner | head -1 && mkdir -p build/model/$$corner \
	  && cp $(MODEL_RUNS)/$$corner/parameters.json $(MODEL_RUNS)/$$corner/model.json build/model/$$corner/ || exit 1; done
	$(PYTHON) -m sylmac.model_report build/model build/model/report.json

# Datasheet figures from a signoff run and the model's report; outside CI
PLOT_RUN ?= build/signoff/sylmac
PLOT_REPORT ?= build/model/report.json
PLOT_FIGURES ?= code_vs_s bitline_vs_s code_error_histogram
plots: setup
	$(PYTHON) doc/figures/plot_figures.py --run $(PLOT_RUN) --report $(PLOT_REPORT) --only $(PLOT_FIGURES) \
	  --run-label "$(PLOT_RUN_LABEL)" --report-label "$(PLOT_REPORT_LABEL)"

signoff: setup all cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

-include mk/*.mk
