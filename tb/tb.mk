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

# Check that the reset test counts a real unknown: the logic with its cal_fail output left
# unconnected (a patch on a copy) must read as two unknowns, the port and the STATUS register
UNDRIVEN := $(BUILD)/undriven
reset-check: $(BUILD)/reset_undriven.vvp
	@echo "reset test check: avequad_ctrl with the sequencer's cal_fail unconnected"
	@$(VVP) -n $< > $(BUILD)/reset_undriven.log
	@grep -qx 'unknown_outputs = 2' $(BUILD)/reset_undriven.log \
	  || { echo "reset test check: the floating port and register were not counted"; cat $(BUILD)/reset_undriven.log; exit 1; }
	@echo "reset test check: the floating port and register count as 2"

reset: reset-check $(BUILD)/reset.vvp
	@$(VVP) -n $(BUILD)/reset.vvp > $(BUILD)/reset.log
	@cat $(BUILD)/reset.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(BUILD)/reset.log

$(BUILD)/reset.vvp: tb/reset_tb.sv $(RTL) rtl/files.f
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s reset_tb tb/reset_tb.sv $(RTL)

$(BUILD)/reset_undriven.vvp: tb/reset_tb.sv $(RTL) rtl/files.f $(CASES)/reset_undriven.patch
	@rm -rf $(UNDRIVEN) && mkdir -p $(UNDRIVEN)
	cp $(RTL) $(UNDRIVEN)/
	patch -s -p2 -d $(UNDRIVEN) < $(CASES)/reset_undriven.patch
	$(IVERILOG) -g2012 -o $@ -s reset_tb tb/reset_tb.sv $(patsubst rtl/%,$(UNDRIVEN)/%,$(RTL))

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
