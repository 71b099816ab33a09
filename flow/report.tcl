# Timing of the routed logic at one corner, alone in its session as sign-off times it
set results $::env(GOPAR_RESULTS)

foreach lib $::env(GOPAR_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(GOPAR_FLOW)/constraint.sdc
read_spef $results/6_final.spef

# Figures for run.sh to read, in the units printed first
report_units
write_sdc $::env(GOPAR_SDC_OUT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "clock_period clk_core [get_property [get_clocks clk_core] period]"
puts "clock_period clk2g [get_property [get_clocks clk2g] period]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
