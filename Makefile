IVERILOG := iverilog -g2012
VVP      := vvp
BUILD    := build

.PHONY: all ctrl synth ctrl-timing layout layout-plot test-ctrl check signoff test convert crossed plots sweep sine-hf clean

all: ctrl synth

# CONTROLLER
ctrl: $(BUILD)/sar_ctrl

$(BUILD)/sar_ctrl: rtl/sar_ctrl.sv sim/sar_ctrl_cosim.sv | $(BUILD)
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^

$(BUILD)/sar_ctrl_tb: rtl/sar_ctrl.sv tests/sar_ctrl_tb.sv benches/sar_ctrl_patterns.svh | $(BUILD)
	$(IVERILOG) -I benches -s sar_ctrl_tb -o $@ rtl/sar_ctrl.sv tests/sar_ctrl_tb.sv

# Generic synthesis as a build check: the controller must map with no latch.
synth: $(BUILD)/sar_ctrl_synth.v

$(BUILD)/sar_ctrl_synth.v: rtl/sar_ctrl.sv | $(BUILD)
	TMPDIR=/tmp yosys -q -p 'read_slang $<; synth -top sar_ctrl; select -assert-none t:$$_DLATCH* t:$$dlatch*; write_verilog -noattr $@'

# CO-SIMULATION TIMING
# The controller through the flow bench's script, then the bridge delays of
# sim/sar_ctrl_cosim.spice from the routed design at three Liberty corners.
# The generated file is committed.
FLOW_RUN := $(BUILD)/flow

ctrl-timing: $(FLOW_RUN)/results/sky130hd/sar_ctrl/base/6_final.odb
	tclsh sim/ctrl_timing.tcl $(FLOW_RUN) sim/sar_ctrl_timing.spice

$(FLOW_RUN)/results/sky130hd/sar_ctrl/base/6_final.odb: rtl/sar_ctrl.sv benches/flow.tcl benches/flow_reports.tcl
	rm -rf $(FLOW_RUN)
	mkdir -p $(FLOW_RUN)
	SIGNOFF_DIR=$(FLOW_RUN) tclsh benches/flow.tcl

# DRAWN CORE
layout: $(BUILD)/dac_core.gds

$(BUILD)/dac_core.gds: layout/dac_core.tcl | $(BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > $(BUILD)/dac_core.log 2>&1
	@grep 'dac_core bounding box' $(BUILD)/dac_core.log
	test -s $@

layout-plot: $(BUILD)/dac_core.gds
	klayout -zz -r doc/plots/core_layout.py

test-ctrl: $(BUILD)/sar_ctrl_tb
	$(VVP) -n $<

# SHORT TESTS AND SIGN-OFF
# signoff shares its jobs out evenly among the planted faults, so nine jobs
# on the eight cores let the model fault run its three corners together.
JOBS ?= 9

check: all $(BUILD)/sar_ctrl_tb
	tclsh tests/run_all.tcl

# The two configurations run side by side. The drawn core's run is its checks
# and one bench at one corner, so one job serves it while the channel's run
# keeps the other cores. Each log is printed whole once both have finished.
signoff: ctrl layout
	rm -f $(BUILD)/signoff_invar_split.log $(BUILD)/signoff_dac_core.log
	signoff run signoff/invar_split.toml -j $(JOBS) > $(BUILD)/signoff_invar_split.log 2>&1 & channel=$$!; \
	signoff run signoff/dac_core.toml -j 1 > $(BUILD)/signoff_dac_core.log 2>&1; core=$$?; \
	wait $$channel; status=$$?; \
	cat $(BUILD)/signoff_invar_split.log $(BUILD)/signoff_dac_core.log; \
	test $$status -eq 0 && test $$core -eq 0

test: check signoff

# ONE CONVERSION AT TYPICAL
convert: ctrl
	signoff sim signoff/invar_split.toml channel --corner tt --out $(BUILD)/convert
	@grep '^code_' $(BUILD)/convert/spec/channel/tt/post.log

# CROSSED CORNERS, outside CI
# Each block's own bench at the crossings of benches/crossed.toml, one run a
# file, so that make -j N runs N of them side by side.
CROSSED_CORNERS := tt_low_cold ff_low_hot ss_high_hot ss_low_rc ff_high_rc
CROSSED_BENCHES := switch switch_window switch_open dac_step comparator noise topcap channel trim
CROSSED_RUNS    := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),$(BUILD)/crossed/$(bench).$(corner).log))

crossed: $(CROSSED_RUNS)
	@cat $^ | grep -v '^Not a sign-off'

$(BUILD)/crossed/%.log: $(BUILD)/sar_ctrl $(BUILD)/dac_core.gds benches/crossed.toml
	mkdir -p $(BUILD)/crossed
	rm -rf $(BUILD)/crossed/$*
	signoff sim benches/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out $(BUILD)/crossed/$* > $@.part
	mv $@.part $@

# GNUPLOT, installed as a CI script would when it is missing
GNUPLOT_INSTALL := command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

# DATASHEET CURVES, from a finished sign-off run
plots:
	$(GNUPLOT_INSTALL)
	tclsh doc/plots/plots.tcl

# SNDR AGAINST INPUT FREQUENCY, outside CI
# The model at seven input frequencies and three corners, with the parameters
# that the model bench left in a finished sign-off run (RUN).
RUN        ?= $(BUILD)/signoff/invar_split
SWEEP_PLOT ?= doc/plots/sndr_frequency.png

sweep: | $(BUILD)
	$(GNUPLOT_INSTALL)
	rm -rf $(BUILD)/sweep
	tclsh benches/model_sweep.tcl $(RUN) $(BUILD)/sweep $(SWEEP_PLOT)

# TRANSISTOR SINE BESIDE THE MODEL, outside CI
# 64 conversions of a -1 dBFS sine at 70.98 MHz at ss_cold on transistors (tens
# of minutes), and the model on the same samples with the parameters that the
# model bench left in a finished sign-off run. SINE_HF_CONVERSIONS=4 gives a
# short run that shows the chain working, whose verdict means little.
SINE_HF_PARAMS      ?= $(RUN)/spec/model/ss_cold/channel.params
SINE_HF_CONVERSIONS ?= 64
SINE_HF_LOG         := $(BUILD)/sine_hf/spec/sine_hf/ss_cold/command.log

sine-hf: ctrl layout
	rm -rf $(BUILD)/sine_hf
	SINE_HF_PARAMS=$(abspath $(SINE_HF_PARAMS)) SINE_HF_CONVERSIONS=$(SINE_HF_CONVERSIONS) \
	signoff sim benches/sine_hf.toml sine_hf --corner ss_cold --out $(BUILD)/sine_hf > $(BUILD)/sine_hf.log 2>&1; \
	status=$$?; cat $(BUILD)/sine_hf.log $(SINE_HF_LOG); \
	test $$status -eq 0 && grep -q '^PASS' $(SINE_HF_LOG)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
