#!/usr/bin/env tclsh
# Known answers for the gate-level monitors, the event comparison and the clocking rule
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gate_compare.tcl]
set cases [file join $root tests cases]
set work [file join $root build gate tests]
file mkdir $work

# Monitor bench
# A bench that cannot be built or does not finish is an error, never a pass.
proc build_bench {} {
  global root cases work
  exec iverilog -g2012 -Wno-timescale -s gate_monitor_bench -o [file join $work bench.vvp] \
    [file join $root rtl tb fogtick_gate_monitor.sv] [file join $cases gate_monitor_bench.sv] 2>@1
}

proc run_bench {args} {
  global work
  set output [exec vvp -n [file join $work bench.vvp] {*}[lmap arg $args {string cat + $arg}] 2>@1]
  if {![string match "*bench finished*" $output]} {
    error "monitor bench did not finish"
  }
  return [lsearch -all -inline -glob [split $output "\n"] MONITOR*]
}

test bench-builds {the monitor bench compiles} -body {
  build_bench
  file exists [file join $work bench.vvp]
} -result 1

# Pulses
test pulse-1ns {a 1 ns pulse is caught} -body {
  run_bench width=1.0
} -match glob -result {{MONITOR pulse net width 1.000 ns at *}}

test pulse-3ns {a 3 ns pulse passes} -body {
  run_bench width=3.0
} -result {}

test pulse-1.9ns {a pulse just under 2 ns is caught} -body {
  llength [run_bench width=1.9]
} -result 1

# Data against clock edges
test edge-after {a change 0.5 ns after a rising edge is caught} -body {
  run_bench rise=0.5
} -match glob -result {{MONITOR hold rising 0.500 ns after the edge at *}}

test edge-before {a change 0.5 ns before a rising edge is caught} -body {
  run_bench rise=-0.5
} -match glob -result {{MONITOR setup rising 0.500 ns before the edge at *}}

test edge-falling {a change 0.5 ns after a falling edge is caught by the falling monitor only} -body {
  run_bench fall=0.5
} -match glob -result {{MONITOR hold falling 0.500 ns after the edge at *}}

test edge-clear {changes 3 ns from either edge pass} -body {
  run_bench rise=3.0 fall=-3.0
} -result {}

# Event sequences
proc compare_cases {rtl gate} {
  global cases
  gate_compare::compare [gate_compare::read_log [file join $cases $rtl]] \
    [gate_compare::read_log [file join $cases $gate]]
}

test compare-same {reordering inside one cause passes} -body {
  compare_cases gate_events_rtl.log gate_events_same.log
} -result {}

test compare-missing {a missing gate event is caught} -body {
  compare_cases gate_events_rtl.log gate_events_missing.log
} -match glob -result {RTL group at 20000.000 ns*}

test compare-missing-reversed {an extra gate event is caught} -body {
  expr {[compare_cases gate_events_missing.log gate_events_rtl.log] ne ""}
} -result 1

test compare-swapped {events swapped between causes are caught} -body {
  expr {[compare_cases gate_events_rtl.log gate_events_swapped.log] ne ""}
} -result 1

test compare-swapped-reversed {the same swap with the logs exchanged is caught} -body {
  expr {[compare_cases gate_events_swapped.log gate_events_rtl.log] ne ""}
} -result 1

test compare-garbled {an unreadable line fails} -body {
  compare_cases gate_events_rtl.log gate_events_garbled.log
} -returnCodes error -match glob -result {*unreadable line*}

test compare-no-file {a missing log fails} -body {
  compare_cases gate_events_rtl.log no_such.log
} -returnCodes error -match glob -result {cannot read*}

test compare-script-fails {the script exits non-zero on a difference} -body {
  exec tclsh [file join $root scripts gate_compare.tcl] [file join $cases gate_events_rtl.log] \
    [file join $cases gate_events_missing.log]
} -returnCodes error -match glob -result {*error:*}

# Clocking rule on the netlist
proc rule_case {name} {
  global root cases work
  exec tclsh [file join $root scripts gate_netlist.tcl] [file join $cases gate_rule_$name.json] 1 \
    [file join $work rule_$name.v]
}

test rule-pass {ports, flip-flops and a kept gate pass} -body {
  rule_case pass
} -match glob -result {wrote *2 phase flip-flops, 4 clock and reset nets*}

test rule-xor {a clock from an xor2 fails} -body {
  rule_case xor
} -returnCodes error -match glob -result {*CLK: n9 comes from sky130_fd_sc_hd__xor2_1*}

test rule-unkept {a reset from a gate that synthesis may change fails} -body {
  rule_case unkept
} -returnCodes error -match glob -result {*which is not kept*}

test rule-inverted {a kept gate with an inverted input fails} -body {
  rule_case inverted
} -returnCodes error -match glob -result {*nor2b_1*}

test rule-no-file {a missing netlist fails} -body {
  rule_case no_such
} -returnCodes error -match glob -result {*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "gate monitors: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
