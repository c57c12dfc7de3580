# SYLMAC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sylmac.toml

CELLS := bitcell10t precharge wl_driver write_driver sample_switch dac_switch comparator
NETLISTS := $(CELLS:%=build/spice/%.spice)
STIMULI := function dotproduct latency power standby ripple sign_mismatch

.PHONY: all setup netlists stimulus test sweep cell-current signoff clean

all: netlists stimulus

netlists: $(NETLISTS)

# Netlist one leaf cell; undo_type memory keeps parallel runs from failing.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# Pin stimulus and schedules of the whole-circuit benches
stimulus: $(STIMULI:%=build/stimulus/%.json)

build/stimulus/%.json: sylmac/stimulus.py
	$(PYTHON) -m sylmac.stimulus build/stimulus $*

# Python packages that the measurement code and its tests import
setup:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages numpy pytest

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

signoff: setup all cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

-include mk/*.mk
