CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
ROOT := $(abspath ..)

SOURCES := src/json.cpp src/characterisation.cpp src/codes.cpp src/logic.cpp src/link.cpp src/analysis.cpp src/run.cpp \
           src/host.cpp
OBJECTS := $(SOURCES:src/%.cpp=build/%.o)
HEADERS := $(wildcard src/*.hpp)

.PHONY: all test clean

all: welsor_model

build/%.o: src/%.cpp $(HEADERS)
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -c $< -o $@

welsor_model: build/main.o $(OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

build/test_model: tests/test_model.cpp $(OBJECTS) $(HEADERS)
	$(CXX) $(CXXFLAGS) -Isrc tests/test_model.cpp $(OBJECTS) -o $@

test: welsor_model build/test_model
	build/test_model $(ROOT)

clean:
	rm -rf build welsor_model
