# Times in ps, as the kit's Liberty gives them.
current_design gopar_dig

set derate_pct 5
set input_period 500
set core_divide 4

# CLOCKS
# clk2g comes from the demux. The core clock divides it by four inside the logic and is
# declared on the buffer behind its flop.
create_clock -name clk2g -period $input_period [get_ports clk2g]
create_generated_clock -name clk_core -source [get_ports clk2g] -divide_by $core_divide \
  [get_pins u_core_clock.buffer/Y]
set_dont_touch [get_cells u_core_clock.buffer]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# DEMUX INPUTS
# Launched by the demux on the falling edge of clk2g, with delays from its transistor netlist
source $::env(GOPAR_FLOW)/input_delays.sdc

# WORD CROSSING
# The word registers load on one clk2g edge in four, the one that lowers the core clock. The
# core clock takes them two clk2g cycles later, and the next load follows two cycles after
# that, so setup is timed from the load edge and hold against the next load.
set word_registers [get_cells {u_deser.data_word* u_deser.edge_word* u_deser.err_word*}]
set_multicycle_path -setup -start 2 -from $word_registers -to [get_clocks clk_core]
set_multicycle_path -hold -start 3 -from $word_registers -to [get_clocks clk_core]

# RESET RELEASE
# rst_2g_n is released while the divider holds the core clock low, two clk2g cycles ahead of
# its first rising edge. The release into the core domain has that long, and no core edge
# comes near it for removal.
set reset_release [get_cells {reset_2g*}]
set_multicycle_path -setup -start 2 -from $reset_release -to [get_clocks clk_core]
set_false_path -hold -from $reset_release -to [get_clocks clk_core]

# CORE PORTS
# The register bus, the start code and the outputs are timed in the core domain with a fifth
# of its period outside.
set core_period [expr {$input_period * $core_divide}]
set core_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] code_start[*]}]
set_input_delay -clock clk_core -max [expr {0.2 * $core_period}] $core_inputs
set_input_delay -clock clk_core -min 0 $core_inputs
set core_outputs {}
foreach port [all_outputs] {
  if {[get_property $port name] ne "clk_core"} { lappend core_outputs $port }
}
set_output_delay -clock clk_core -max [expr {0.2 * $core_period}] $core_outputs
set_output_delay -clock clk_core -min 0 $core_outputs

# The reset enters through two clk2g flops of its own, so its port is asynchronous.
set_false_path -from [get_ports rst_n]
