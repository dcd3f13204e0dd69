VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PYTHON ?= python3

BUILD := build
RTL := rtl/welsor_pkg.sv rtl/sequencer.sv rtl/offset_cal.sv rtl/align.sv rtl/lms.sv \
       rtl/prbs_check.sv rtl/welsor_logic.sv
LATCHES := t:\$$_DLATCH* t:\$$dlatch* t:\$$adlatch t:\$$_SR_* t:\$$sr t:\$$_DLATCHSR_*

.PHONY: all lint synth test reset prbs offset align lms sequencer cases clean
.NOTPARALLEL:

all: lint synth test

test: reset prbs offset align lms sequencer

$(BUILD):
	mkdir -p $(BUILD)

lint:
	$(VERILATOR) --lint-only -Wall --top-module welsor_logic $(RTL)

# yosys exits with an error on a latch, a logic loop or an undriven net
synth: | $(BUILD)
	rm -f $(BUILD)/synth_stat.txt
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang --threads 1 $(RTL); synth -top welsor_logic; \
	  check -assert; select -assert-none $(LATCHES); tee -q -o $(BUILD)/synth_stat.txt stat"
	@awk '$$2 == "cells" { cells = $$1; found++ } /_DLATCH|_SR_|dlatch/ { latches += $$1 } \
	  END { if (found != 1) { print "no cell count in the statistics"; exit 1 } \
	  print "cells = " cells; print "latches = " latches + 0; exit (latches > 0) }' $(BUILD)/synth_stat.txt

reset: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/reset_test.vvp $(RTL) tests/reset_test.sv
	$(VVP) -n $(BUILD)/reset_test.vvp > $(BUILD)/reset_test.log; status=$$?; cat $(BUILD)/reset_test.log; exit $$status
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/reset_test.log

# the reference bits are checked against the project's generator before they are used
prbs: | $(BUILD)
	$(PYTHON) tests/prbs_cases.py $(BUILD)
	cmp $(BUILD)/prbs7.bits tests/cases/prbs7.bits
	cmp $(BUILD)/prbs31.bits tests/cases/prbs31.bits
	$(IVERILOG) -g2012 -o $(BUILD)/prbs_test.vvp rtl/prbs_check.sv tests/prbs_test.sv
	$(VVP) -n $(BUILD)/prbs_test.vvp > $(BUILD)/prbs_test.log; status=$$?; cat $(BUILD)/prbs_test.log; exit $$status
	@grep -q '^prbs_failures = 0$$' $(BUILD)/prbs_test.log

offset: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/offset_cal_test.vvp rtl/welsor_pkg.sv rtl/offset_cal.sv tests/offset_cal_test.sv
	$(VVP) -n $(BUILD)/offset_cal_test.vvp > $(BUILD)/offset_cal_test.log; status=$$?; cat $(BUILD)/offset_cal_test.log; exit $$status
	@grep -q '^offset_failures = 0$$' $(BUILD)/offset_cal_test.log

align: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/align_test.vvp rtl/align.sv tests/align_test.sv
	$(VVP) -n $(BUILD)/align_test.vvp > $(BUILD)/align_test.log; status=$$?; cat $(BUILD)/align_test.log; exit $$status
	@grep -q '^align_failures = 0$$' $(BUILD)/align_test.log

lms: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/lms_test.vvp rtl/welsor_pkg.sv rtl/lms.sv tests/lms_test.sv
	$(VVP) -n $(BUILD)/lms_test.vvp > $(BUILD)/lms_test.log; status=$$?; cat $(BUILD)/lms_test.log; exit $$status
	@grep -q '^lms_failures = 0$$' $(BUILD)/lms_test.log

sequencer: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/sequencer_test.vvp rtl/welsor_pkg.sv rtl/sequencer.sv tests/sequencer_test.sv
	$(VVP) -n $(BUILD)/sequencer_test.vvp > $(BUILD)/sequencer_test.log; status=$$?; cat $(BUILD)/sequencer_test.log; exit $$status
	@grep -q '^sequencer_failures = 0$$' $(BUILD)/sequencer_test.log

cases:
	$(PYTHON) tests/prbs_cases.py tests/cases

clean:
	rm -rf $(BUILD)
