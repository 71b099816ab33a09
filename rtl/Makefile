BUILD ?= ../build/rtl

SOURCES = gopar_pkg.sv deser.sv bbpd.sv cdr_filter.sv h1_loop.sv prbs.sv regs.sv sequencer.sv gopar_dig.sv
BENCH   = ../tests/rtl/gopar_dig_tb.sv

.PHONY: all lint build test clean

all: lint build test

lint:
	verilator --lint-only -Wall --top-module gopar_dig $(SOURCES)

build: $(BUILD)/gopar_dig.vvp

test: $(BUILD)/gopar_dig_tb.vvp
	vvp -n $<

$(BUILD)/gopar_dig.vvp: $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -s gopar_dig -o $@ $(SOURCES)

$(BUILD)/gopar_dig_tb.vvp: $(SOURCES) $(BENCH) | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s gopar_dig_tb -o $@ $(SOURCES) $(BENCH)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/gopar_dig.vvp $(BUILD)/gopar_dig_tb.vvp
