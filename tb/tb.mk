# Logic bench around the loop model, and the Icarus reset test
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
CASES ?= tests/cases
BUILD := build/tb
RTL := $(shell cat rtl/files.f)
BENCH := $(BUILD)/logic_bench
CXX ?= g++
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_LIBS := build/model/libavequad_model.a build/model/vl/libVavequad_ctrl.a build/model/vl/libverilated.a
INCLUDES := -Imodel -isystem build/model/vl -isystem $(VERILATOR_ROOT)/include \
  -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: run reset reset-check bench FORCE

run: reset bench

# Check that the reset test counts a real unknown: one undriven output must read as 1
reset-check: $(BUILD)/reset_undriven.vvp
	@echo "reset test check: avequad_ctrl stand-in with cal_fail undriven"
	@$(VVP) -n $< > $(BUILD)/reset_undriven.log
	@grep -qx 'unknown_outputs = 1' $(BUILD)/reset_undriven.log \
	  || { echo "reset test check: the undriven output was not counted"; cat $(BUILD)/reset_undriven.log; exit 1; }
	@echo "reset test check: the undriven output counts as 1"

reset: reset-check $(BUILD)/reset.vvp
	@$(VVP) -n $(BUILD)/reset.vvp > $(BUILD)/reset.log
	@cat $(BUILD)/reset.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(BUILD)/reset.log

$(BUILD)/reset.vvp: tb/reset_tb.sv $(RTL) rtl/files.f
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s reset_tb tb/reset_tb.sv $(RTL)

$(BUILD)/reset_undriven.vvp: tb/reset_tb.sv tests/cases/reset_undriven.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s reset_tb tb/reset_tb.sv tests/cases/reset_undriven.sv

bench: $(BENCH)
	@echo "logic bench: cases at tt, ss and ff from $(CASES)/params_*.txt"
	@$(BENCH) $(CASES)

# Build the bench on the model library and its Verilated logic
# The model's own makefile remakes both when rtl/ or model/ changes.
$(BENCH): tb/logic_bench.cpp FORCE
	@$(MAKE) -s -f model/model.mk build/model/libavequad_model.a build/model/vl/libVavequad_ctrl.a
	@mkdir -p $(BUILD)
	$(CXX) -std=c++17 -O2 -Wall -Wextra $(INCLUDES) -o $@ tb/logic_bench.cpp $(MODEL_LIBS) -pthread

FORCE:
