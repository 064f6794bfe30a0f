#!/usr/bin/env tclsh
# Known answers for the figures that flow/flow.tcl reads from the flow's logs
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]
set cases [file join $root tests cases]

proc case {name} {
  global cases
  set handle [open [file join $cases $name] r]
  set text [read $handle]
  close $handle
  return $text
}

# Routing
test route-final {the last iteration's count, equal in log and metrics} -body {
  flow_route_violations [case flow_route.log] [case flow_route.json]
} -result 3

test route-disagree {log and metrics that disagree fail} -body {
  flow_route_violations [case flow_route.log] [case flow_route_other.json]
} -returnCodes error -match glob -result {*gives 3 violations and the metrics 0*}

test route-no-metric {metrics without the final count fail} -body {
  flow_route_violations [case flow_route.log] [case flow_route_missing.json]
} -returnCodes error -match glob -result {no single detailedroute__route__drc_errors*}

test route-cut-log {a log cut before the first count fails} -body {
  flow_route_violations [case flow_route_cut.log] [case flow_route.json]
} -returnCodes error -match glob -result {no violation count*}

test route-empty {empty files fail} -body {
  flow_route_violations "" ""
} -returnCodes error -match glob -result {no violation count*}

# One corner
test corner-slow {slacks and check_setup counts of one corner} -body {
  set values [flow_corner [case flow_timing_slow.log] slow]
  list [dict get $values setup] [dict get $values hold] \
    [dict get $values unclocked] [dict get $values unconstrained]
} -result {12.5000 0.1180 2 1}

test corner-fast-negative {a negative slack keeps its sign, and no warning counts zero} -body {
  set values [flow_corner [case flow_timing_fast.log] fast]
  list [dict get $values setup] [dict get $values hold] \
    [dict get $values unclocked] [dict get $values unconstrained]
} -result {40.2500 -0.0312 0 0}

test corner-wrong-name {the sections of another corner are not taken} -body {
  flow_corner [case flow_timing_slow.log] fast
} -returnCodes error -match glob -result {no section 'check_setup fast'}

test corner-garbled {a slack that is not a number fails} -body {
  flow_corner [case flow_timing_garbled.log] slow
} -returnCodes error -match glob -result {*not a number*}

test corner-infinite {an infinite slack, as of a design without paths, fails} -body {
  flow_corner [case flow_timing_infinite.log] slow
} -returnCodes error -match glob -result {*not a number: 'INF'}

test corner-no-hold {a missing hold slack fails} -body {
  flow_corner [case flow_timing_no_hold.log] slow
} -returnCodes error -match glob -result {no single worst min slack*}

test corner-twice {two hold slacks in one section fail} -body {
  flow_corner [case flow_timing_twice.log] slow
} -returnCodes error -match glob -result {no single worst min slack*}

test corner-cut {a section that is not closed fails} -body {
  flow_corner [case flow_timing_cut.log] slow
} -returnCodes error -match glob -result {section 'slack slow' is not closed}

test corner-empty {an empty log fails} -body {
  flow_corner "" slow
} -returnCodes error -match glob -result {no section*}

# Hold paths
test hold-paths {each labelled path with its own slack} -body {
  flow_hold_paths [case flow_timing_fast.log]
} -result {{_1048_/CLK to _1141_/D (u_phase.clear_end1 to u_phase.skip2_timer)} -0.032 {_1048_/CLK to _1110_/D (u_phase.clear_end1 to u_phase.start2_timer)} 0.453}

test hold-no-slack {a path section without its slack fails} -body {
  flow_hold_paths [case flow_timing_no_path_slack.log]
} -returnCodes error -match glob -result {no single slack in hold section*}

test hold-none {a log without hold sections fails} -body {
  flow_hold_paths [case flow_route.log]
} -returnCodes error -result {no hold section}

# Worst over the corners
# Setup is worst at slow and hold at fast, so a swapped pick shows.
set slow [flow_corner [case flow_timing_slow.log] slow]
set fast [flow_corner [case flow_timing_fast.log] fast]

test summary-order-a {worst setup and hold, slow first} -body {
  flow_summary [dict create slow $slow fast $fast]
} -result {setup 12.5000 hold -0.0312}

test summary-order-b {worst setup and hold, fast first} -body {
  flow_summary [dict create fast $fast slow $slow]
} -result {setup 12.5000 hold -0.0312}

test summary-none {no corner fails} -body {
  flow_summary {}
} -returnCodes error -result {no value to take the worst of}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "flow report: $passed passed, $failed failed"
exit [expr {$failed > 0}]
