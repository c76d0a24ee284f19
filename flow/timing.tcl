# Timing of the routed trim logic at one corner

foreach name {RESULTS LIBERTY SDC CORNER REPORT} {
  if { ![info exists ::env($name)] } {
    puts "timing.tcl: $name is not set"
    exit 1
  }
}

# Load the routed block and its parasitics
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef


set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]

# Write the corner's figures in ns
set out [open $::env(REPORT) w]
puts $out "corner $::env(CORNER)"
puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui $setup]]"
puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui $hold]]"
close $out

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
