# sar_control targets

LOGIC_BUILD := build/logic

SYNTH_WORK := build/synth
SYNTH_VERILOG := $(SYNTH_WORK)/results/sky130hd/sar_control/base/1_2_yosys.v
SYNTH_SPICE := build/spice/sar_control_synth.spice
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic-check cosim synth flow-check

all: cosim synth

logic-check:
	@tb/run_logic.sh

cosim: $(LOGIC_BUILD)/sar_control_cosim.vvp

$(LOGIC_BUILD)/sar_control_cosim.vvp: tb/cosim/sar_control_cosim.sv rtl/sar_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

flow-check:
	@flow/run_flow.sh

# Synthesized sar_control as kit cells, for the standby bench
synth: $(SYNTH_SPICE)

# Run the stock flow's synth stage alone; a fresh work folder keeps stale results out
$(SYNTH_VERILOG): rtl/sar_control.sv flow/config.mk flow/sar_control.sdc
	@test -n "$(FLOW_HOME)" || { echo "synth: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(SYNTH_WORK)
	@mkdir -p $(SYNTH_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(SYNTH_WORK) \
	  SYLMAC_ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) NUM_CORES=1 synth > $(SYNTH_WORK)/synth.log 2>&1 \
	  || { tail -n 30 $(SYNTH_WORK)/synth.log; exit 1; }
	@test -s $@

$(SYNTH_SPICE): $(SYNTH_VERILOG) flow/synth_to_spice.py benches/include/sar_control_cosim.spice
	$(PYTHON) flow/synth_to_spice.py $< $@ --library $(KIT_SPICE)
