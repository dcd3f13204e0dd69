VERILATOR ?= verilator
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
BUILD ?= build
ROOT := $(abspath ../..)

RTL := $(addprefix $(ROOT)/logic/rtl/,welsor_pkg.sv sequencer.sv offset_cal.sv align.sv lms.sv prbs_check.sv welsor_logic.sv)
MODEL := json characterisation codes logic link analysis run host
MODEL_OBJECTS := $(MODEL:%=$(BUILD)/model/%.o)
HEADERS := $(wildcard $(ROOT)/model/src/*.hpp)
VERILATED := $(BUILD)/verilated
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
INCLUDES := -I$(ROOT)/model/src -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: all clean
.NOTPARALLEL:

all: $(BUILD)/model_bench

# the product's logic with its own parameters, one thread, fixed-seed random initial values
$(VERILATED)/libVwelsor_logic.a: $(RTL) Makefile
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -O2 -j 1 --x-assign unique --x-initial unique \
	  --top-module welsor_logic -Mdir $(VERILATED) -CFLAGS -O2 $(RTL)

$(BUILD)/model/%.o: $(ROOT)/model/src/%.cpp $(HEADERS)
	@mkdir -p $(BUILD)/model
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/model/verilated_logic.o: $(ROOT)/model/src/verilated_logic.cpp $(HEADERS) $(VERILATED)/libVwelsor_logic.a
	@mkdir -p $(BUILD)/model
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/model_bench.o: model_bench.cpp $(HEADERS) Makefile
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/model/src -c $< -o $@

$(BUILD)/model_bench: $(BUILD)/model_bench.o $(BUILD)/model/verilated_logic.o $(MODEL_OBJECTS) $(VERILATED)/libVwelsor_logic.a
	$(CXX) $(CXXFLAGS) $^ $(VERILATED)/libverilated.a -pthread -o $@

clean:
	rm -rf $(BUILD)
