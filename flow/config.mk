GOPAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export GOPAR_FLOW = $(GOPAR_ROOT)/flow

export PLATFORM         = asap7
export DESIGN_NAME      = gopar_dig
export DESIGN_NICKNAME  = gopar_dig
# Two threads, because the flow's rows come last in the sign-off's order, so on a two-core machine
# the flow runs alone at the end and its detailed routing sets the run's length.
export NUM_CORES       ?= 2

# The kit's own buffer stands in for the RTL's pass-through, so that the generated core clock
# is declared on a cell pin.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/core_clock_buffer.sv,$(wildcard $(GOPAR_ROOT)/rtl/*.sv)) \
  $(GOPAR_FLOW)/core_clock_buffer.v
export SDC_FILE = $(GOPAR_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Adders stay with Yosys and ABC, whose carry lookahead is faster than the kit's full-adder
# chain on the core's 20-bit paths.
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# A free site on each side of every cell keeps the pin access of neighbours apart. Without it
# pin access took 4 CPU minutes in global routing, and detailed routing repeats it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Timing repair runs after the tree in post_cts.tcl, with the constraints read again, since
# the stock repair in the clock-tree step does not see the built trees of both clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GOPAR_FLOW)/post_cts.tcl
