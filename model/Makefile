ROOT := $(abspath ..)
BUILD := $(ROOT)/build
OBJ := $(BUILD)/model/obj
VOBJ := $(BUILD)/model/verilated
BIN := $(BUILD)/bin
SCRATCH := $(BUILD)/model/test

CXX ?= g++
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CXXFLAGS += -MMD -MP
VFLAGS := -isystem $(VOBJ) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

RTL := $(wildcard $(ROOT)/rtl/*.sv)
SHARED_SOURCES := $(ROOT)/channels/rlgc.cpp $(ROOT)/meas/prbs.cpp $(ROOT)/meas/eye.cpp $(ROOT)/meas/options.cpp \
  $(ROOT)/meas/votes.cpp
SHARED_OBJECTS := $(OBJ)/rlgc.o $(OBJ)/prbs.o $(OBJ)/eye.o $(OBJ)/options.o $(OBJ)/votes.o
LINK_OBJECTS := $(OBJ)/blocks.o $(OBJ)/link.o $(OBJ)/margin.o $(SHARED_OBJECTS)
VLIBS := $(VOBJ)/libVgopar_dig.a $(VOBJ)/libverilated.a
MODEL := $(BIN)/gopar_model
TEST := $(BUILD)/model/model_test

.PHONY: all test clean bathtub-plot

all: $(MODEL)

# VERILATED LOGIC
# Verilator runs again whenever any RTL source or its flags change, and its own makefile builds both
# libraries. Every flop still starts at 0 under --x-initial fast, which the model's reset sequence needs.
$(VOBJ)/Vgopar_dig.mk: $(RTL) Makefile
	rm -rf $(VOBJ)
	mkdir -p $(VOBJ)
	$(VERILATOR) --cc --top-module gopar_dig -O3 --x-assign fast --x-initial fast -Wno-fatal --Mdir $(VOBJ) $(RTL)

$(VLIBS) &: $(VOBJ)/Vgopar_dig.mk
	$(MAKE) -C $(VOBJ) -f Vgopar_dig.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 libVgopar_dig.a libverilated.a

# MODEL
$(OBJ)/gopar_model.o: gopar_model.cpp $(VOBJ)/Vgopar_dig.mk | $(OBJ)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(OBJ)/%.o: %.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/rlgc.o: $(ROOT)/channels/rlgc.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/%.o: $(ROOT)/meas/%.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL): $(OBJ)/gopar_model.o $(LINK_OBJECTS) $(VLIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(OBJ)/gopar_model.o $(LINK_OBJECTS) $(VLIBS) -pthread -o $@

$(TEST): $(OBJ)/model_test.o $(LINK_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

# TESTS
# The tests run the model itself on the cases in tests/cases.
test: $(TEST) $(MODEL)
	mkdir -p $(SCRATCH)
	$(TEST) --model $(MODEL) --cases $(ROOT)/tests/cases --channels $(ROOT)/channels --scratch $(SCRATCH)

# BATHTUB PLOT
# BLOCKS names a folder of tt block tables, such as the one the lane bench writes at tt.
BATHTUB_RUN := $(BUILD)/model/bathtub
bathtub-plot: $(MODEL)
	@test -n "$(BLOCKS)" || { echo "give BLOCKS=DIR, a folder of tt block tables" >&2; exit 2; }
	mkdir -p $(BATHTUB_RUN)
	$(MODEL) --channel $(ROOT)/channels/long.rlgc --blocks $(BLOCKS) --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 \
	  --ppm 200 --seed 1 --bits 736000 --pattern prbs31 --bathtub $(BATHTUB_RUN)/long_tt.txt > $(BATHTUB_RUN)/long_tt.out
	python3 bathtub_plot.py --bathtub $(BATHTUB_RUN)/long_tt.txt --figures $(BATHTUB_RUN)/long_tt.out \
	  --title "Bathtub, long channel with aggressors, PRBS31, +200 ppm, tt" --out $(ROOT)/doc/plots/bathtub_long_tt.png

$(OBJ) $(BIN):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(VOBJ) $(MODEL) $(TEST) $(SCRATCH)

-include $(wildcard $(OBJ)/*.d)
