# Timing of the routed fogtick_ctrl at one corner, run by flow/flow.tcl in openroad

foreach name {FOGTICK_CORNER FOGTICK_LIB FOGTICK_ODB FOGTICK_SDC FOGTICK_RCX FOGTICK_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "timing.tcl: $name is not set"
    exit 1
  }
}

# Design at one corner
read_liberty $::env(FOGTICK_LIB)
read_db $::env(FOGTICK_ODB)
source $::env(FOGTICK_SDC)

# Parasitics from the routing
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FOGTICK_RCX)
write_spef $::env(FOGTICK_SPEF)
read_spef $::env(FOGTICK_SPEF)
set_propagated_clock [all_clocks]

puts "== check_setup $::env(FOGTICK_CORNER) =="
check_setup -verbose
puts "== end check_setup =="

puts "== slack $::env(FOGTICK_CORNER) =="
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end slack =="

# Worst paths, for the log
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# skip2_timer and start2_timer read clear_end1, which the same done1 edge sets.
# Their hold checks judge how soon after that edge their data input moves.
proc flop_of {net} {
  set driver [get_pins -quiet -of_objects [get_nets -quiet $net] -filter "direction == output"]
  if {[llength $driver] != 1} {
    puts "timing.tcl: no flip-flop drives $net"
    exit 1
  }
  return [get_full_name [get_cells -of_objects $driver]]
}

set launch [flop_of u_phase.clear_end1]
foreach net {u_phase.skip2_timer u_phase.start2_timer} {
  set capture [flop_of $net]
  puts "== hold $launch/CLK to $capture/D (u_phase.clear_end1 to $net) =="
  report_checks -path_delay min -from [get_pins $launch/CLK] -to [get_pins $capture/D] \
    -format full_clock_expanded -digits 3
  puts "== end hold =="
}

exit 0
