# Avequad loop model around the Verilated logic
BUILD := build/model
VDIR := $(BUILD)/vl
VERILATOR ?= verilator
CXX ?= g++
# Portable code generation only: gcc 12 miscompiles under host-specific tuning on some hosts
OPT := -O2
CXXFLAGS := -std=c++17 $(OPT) -Wall -Wextra
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VINC := -isystem $(VDIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

LIB_SOURCES := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
LIB_OBJECTS := $(patsubst model/%.cpp,$(BUILD)/%.o,$(LIB_SOURCES))
RTL_SOURCES := rtl/files.f $(wildcard rtl/*.sv rtl/*.svh)
VLIB := $(VDIR)/libVavequad_ctrl.a $(VDIR)/libverilated.a

.PHONY: all clean
all: $(BUILD)/avequad_model $(BUILD)/libavequad_model.a $(BUILD)/model_selftest

# Verilate the logic and build its libraries at -O2
$(VDIR)/Vavequad_ctrl.h: $(RTL_SOURCES)
	@mkdir -p $(VDIR)
	$(VERILATOR) --cc -f rtl/files.f --top-module avequad_ctrl -Mdir $(VDIR)
	@touch $@

$(VLIB) &: $(VDIR)/Vavequad_ctrl.h
	$(MAKE) -C $(VDIR) -f Vavequad_ctrl.mk OPT_FAST=$(OPT) OPT_SLOW=$(OPT) OPT_GLOBAL=$(OPT) libVavequad_ctrl

# Model library (every source but main); the logic bench links it with the two above
$(BUILD)/%.o: model/%.cpp $(wildcard model/*.hpp) $(VDIR)/Vavequad_ctrl.h
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(VINC) -c -o $@ $<

$(BUILD)/libavequad_model.a: $(LIB_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/avequad_model: $(BUILD)/main.o $(BUILD)/libavequad_model.a $(VLIB)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

# Self-test of the library's parts (run by tests/test_model.py)
$(BUILD)/model_selftest: model/test/selftest.cpp $(BUILD)/libavequad_model.a $(VLIB)
	$(CXX) $(CXXFLAGS) -Imodel $(VINC) -o $@ $^ -pthread

clean:
	rm -rf $(BUILD)
