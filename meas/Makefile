ROOT := $(abspath ..)
BUILD := $(ROOT)/build
OBJ := $(BUILD)/obj/meas
LIB := $(BUILD)/lib/libgoparmeas.a
BIN := $(BUILD)/bin
SCRATCH := $(BUILD)/test/meas

CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -Wpedantic
CXXFLAGS += -std=c++17 -MMD -MP

LIB_SOURCES := prbs.cpp wave.cpp bits.cpp eye.cpp votes.cpp energy.cpp options.cpp slack.cpp pi_steps.cpp offset.cpp samples.cpp scurve.cpp lock.cpp clock_delay.cpp pushout.cpp mismatch.cpp
LIB_OBJECTS := $(LIB_SOURCES:%.cpp=$(OBJ)/%.o)
TOOLS := $(BIN)/tx_pwl $(BIN)/meas_lane $(BIN)/meas_slack $(BIN)/meas_capture $(BIN)/meas_pi $(BIN)/meas_offset $(BIN)/meas_scurve $(BIN)/meas_lock $(BIN)/meas_clocks $(BIN)/meas_pushout $(BIN)/meas_mismatch
TEST := $(BUILD)/test/meas_test

.PHONY: all lib tools test clean

# The tools' objects come from a pattern rule, so make would delete them as intermediates and
# relink every tool on the next build.
.SECONDARY:

all: lib tools

lib: $(LIB)

tools: $(TOOLS)

$(OBJ)/%.o: %.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIB): $(LIB_OBJECTS) | $(BUILD)/lib
	rm -f $@
	ar rcs $@ $^

$(BIN)/%: $(OBJ)/%.o $(LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

$(TEST): $(OBJ)/meas_test.o $(LIB) | $(BUILD)/test
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

# The tests also run the tools, and read their cases from tests/cases.
test: $(TEST) $(TOOLS)
	mkdir -p $(SCRATCH)
	$(TEST) --bin $(BIN) --cases $(ROOT)/tests/cases --scratch $(SCRATCH)

$(OBJ) $(BUILD)/lib $(BIN) $(BUILD)/test:
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(LIB) $(TOOLS) $(TEST) $(SCRATCH)

-include $(wildcard $(OBJ)/*.d)
