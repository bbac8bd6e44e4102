# Logic: Verilator lint (-Wall, no warning allowed) and a Yosys read and generic synthesis
VERILATOR ?= verilator
YOSYS ?= yosys
BUILD := build/rtl
SOURCES := $(shell cat rtl/files.f)

.PHONY: all lint synth

all: lint synth

lint: $(SOURCES) rtl/files.f
	@echo "rtl: verilator lint -Wall"
	$(VERILATOR) --lint-only --quiet -Wall -f rtl/files.f --top-module avequad_ctrl

# Fail on any Yosys error; the cell count goes to the log
synth: $(BUILD)/avequad_ctrl.json

$(BUILD)/avequad_ctrl.json: $(SOURCES) rtl/files.f
	@mkdir -p $(BUILD)
	@echo "rtl: yosys read_slang and synth"
	$(YOSYS) -q -l $(BUILD)/yosys.log -p "read_slang -f rtl/files.f --top avequad_ctrl; synth -top avequad_ctrl; check -assert; tee -o $(BUILD)/stat.txt stat; write_json $@"
	@grep -E '^ +[0-9]+ +cells$$' $(BUILD)/stat.txt | head -1 | sed 's/^ */rtl: avequad_ctrl generic cells: /;s/ cells$$//'
