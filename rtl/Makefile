BUILD ?= ../build/rtl

SOURCES = gopar_pkg.sv core_clock_buffer.sv deser.sv bbpd.sv cdr_filter.sv h1_loop.sv prbs.sv regs.sv sequencer.sv gopar_dig.sv
BENCHES = gopar_dig_tb prbs_tb regs_tb sequencer_tb

.PHONY: all lint build test reset clean

all: lint build test

lint:
	verilator --lint-only -Wall --top-module gopar_dig $(SOURCES)

build: $(BUILD)/gopar_dig.vvp

# The word order is checked in Verilator too, since its scheduling of the divided clock
# differs from Icarus.
test: $(BENCHES:%=$(BUILD)/%.vvp) $(BUILD)/word_order/Vgopar_dig
	set -e; for bench in $(BENCHES); do echo "== $$bench"; vvp -n $(BUILD)/$$bench.vvp; done
	$(BUILD)/word_order/Vgopar_dig
	$(MAKE) --no-print-directory reset | tee $(BUILD)/reset.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/reset.log

# Reset test: prints unknown_outputs, which its signoff row judges.
reset: $(BUILD)/reset_tb.vvp
	vvp -n $<

$(BUILD)/reset_tb.vvp: $(SOURCES) ../tests/rtl/reset_tb.sv ../tests/rtl/gopar_dig_outputs.svh | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -I ../tests/rtl -s reset_tb -o $@ $(SOURCES) ../tests/rtl/reset_tb.sv

$(BUILD)/gopar_dig.vvp: $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -s gopar_dig -o $@ $(SOURCES)

$(BUILD)/%_tb.vvp: $(SOURCES) ../tests/rtl/%_tb.sv ../tests/rtl/checks.svh ../tests/rtl/gopar_dig_outputs.svh | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -I ../tests/rtl -s $*_tb -o $@ $(SOURCES) ../tests/rtl/$*_tb.sv

$(BUILD)/word_order/Vgopar_dig: $(SOURCES) ../tests/rtl/word_order.cpp | $(BUILD)
	verilator --cc --exe --build -j 1 --top-module gopar_dig --Mdir $(BUILD)/word_order \
	  -o Vgopar_dig $(SOURCES) $(abspath ../tests/rtl/word_order.cpp) > $(BUILD)/word_order.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)/gopar_dig.vvp $(BUILD)/*_tb.vvp $(BUILD)/word_order $(BUILD)/reset.log
