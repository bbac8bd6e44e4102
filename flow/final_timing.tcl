# Final timing of the routed logic

foreach name {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)]} { error "final_timing: $name is not set" }
}

# Load both corners and the routed database
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# Annotate the extracted wires at both corners
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Show the worst paths
foreach corner {slow fast} {
  puts "final_timing: worst setup path at $corner"
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {slew cap}
  puts "final_timing: worst hold path at $corner"
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -fields {slew cap}
}
report_check_types -max_slew -max_capacitance -violators

# Print one line for each corner and check
foreach corner {slow fast} {
  puts [format "flow_timing %s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts [format "flow_timing %s hold %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
puts "flow_timing done"
