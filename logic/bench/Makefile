VERILATOR ?= verilator
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
BUILD ?= build
ROOT := $(abspath ../..)

# the synthetic characterisation's error threshold lsb (7 mV) is 1.4 times the data thresholds' (5 mV), not twice
H1_NUMERATOR ?= 7
H1_DENOMINATOR ?= 10
SEED ?= 1

RTL := $(addprefix $(ROOT)/logic/rtl/,welsor_pkg.sv sequencer.sv offset_cal.sv align.sv lms.sv prbs_check.sv welsor_logic.sv)
MODEL := json characterisation codes logic link analysis run host
MODEL_OBJECTS := $(MODEL:%=$(BUILD)/model/%.o)
HEADERS := $(wildcard $(ROOT)/model/src/*.hpp)
VERILATED := $(BUILD)/verilated
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
INCLUDES := -I$(ROOT)/model/src -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: all run clean
.NOTPARALLEL:

all: $(BUILD)/closed_loop

# one thread for verilation and for the build, and fixed-seed random initial values
$(VERILATED)/libVwelsor_logic.a: $(RTL) Makefile
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -O2 -j 1 --x-assign unique --x-initial unique \
	  -GH1_NUMERATOR=$(H1_NUMERATOR) -GH1_DENOMINATOR=$(H1_DENOMINATOR) \
	  --top-module welsor_logic -Mdir $(VERILATED) -CFLAGS -O2 $(RTL)

$(BUILD)/model/%.o: $(ROOT)/model/src/%.cpp $(HEADERS)
	@mkdir -p $(BUILD)/model
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/model/verilated_logic.o: $(ROOT)/model/src/verilated_logic.cpp $(HEADERS) $(VERILATED)/libVwelsor_logic.a
	@mkdir -p $(BUILD)/model
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/closed_loop.o: closed_loop.cpp $(HEADERS) Makefile
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/model/src -DH1_NUMERATOR=$(H1_NUMERATOR) -DH1_DENOMINATOR=$(H1_DENOMINATOR) \
	  -DLOGIC_SEED=$(SEED) -c $< -o $@

$(BUILD)/closed_loop: $(BUILD)/closed_loop.o $(BUILD)/model/verilated_logic.o $(MODEL_OBJECTS) $(VERILATED)/libVwelsor_logic.a
	$(CXX) $(CXXFLAGS) $^ $(VERILATED)/libverilated.a -pthread -o $@

run: $(BUILD)/closed_loop
	$(BUILD)/closed_loop $(ROOT)/tests/cases/model_synthetic.json

clean:
	rm -rf $(BUILD)
