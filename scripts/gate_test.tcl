#!/usr/bin/env tclsh
# Gate-level run of fogtick_ctrl: delayed netlist against the RTL, three delay seeds
# Run from the project root after the netlist is built (build/fogtick_ctrl_cells.json).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gate_compare.tcl]

set seeds {1 2 3}
set minimum_periods 280
set json [file join $root build fogtick_ctrl_cells.json]
set work [file join $root build gate]
if {![info exists env(PDK_ROOT)]} {
  puts stderr "error: PDK_ROOT is not set"
  exit 1
}
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [lsort [glob [file join $root rtl fogtick_ctrl*.sv]]]
lappend sources [file join $root rtl tb fogtick_gate_monitor.sv] \
  [file join $root rtl tb fogtick_ctrl_gate_tb.sv]

proc run_seed {seed} {
  global root json work models sources minimum_periods
  set folder [file join $work seed$seed]
  file delete -force $folder
  file mkdir $folder
  set netlist [file join $folder fogtick_ctrl_gate.v]
  puts [exec tclsh [file join $root scripts gate_netlist.tcl] $json $seed $netlist]

  # The kit models need FUNCTIONAL and an empty UNIT_DELAY; the delays are ours.
  exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -Wno-timescale -s fogtick_ctrl_gate_tb \
    -o [file join $folder gate.vvp] [file join $models primitives.v] \
    [file join $models sky130_fd_sc_hd.v] $netlist {*}$sources 2>@1
  set log [exec sh -c "cd '$folder' && vvp -n gate.vvp" 2>@1]
  set handle [open [file join $folder gate.log] w]
  puts $handle $log
  close $handle

  set problems {}
  if {![string match "*gate testbench finished*" $log]} {
    lappend problems "testbench did not finish"
  }
  # Race cases
  # A race violates some flip-flop's window by design, so window hits after
  # the race marker are printed and counted, while pulses and the race
  # checks themselves still fail.
  set racing 0
  set window_hits {}
  set races 0
  foreach line [split $log "\n"] {
    if {$line eq "race cases"} { set racing 1 }
    if {[regexp {^race side [12] -?[0-9.]+ ns:} $line]} {
      incr races
      puts "seed $seed: $line"
    }
    if {![string match MONITOR* $line]} continue
    if {$racing && [regexp {^MONITOR (setup|hold) (\S+)} $line -> kind flop]} {
      dict incr window_hits $flop
    } else {
      lappend problems $line
    }
  }
  if {$races != 14} { lappend problems "$races race cases ran, not 14" }
  if {[dict size $window_hits] > 0} {
    puts "seed $seed: window hits in the race cases: $window_hits"
  }
  foreach run {rtl gate} {
    if {![regexp "periods_$run = (\[0-9\]+)" $log -> periods]} {
      lappend problems "no period count for $run"
    } elseif {$periods < $minimum_periods} {
      lappend problems "$run run gave $periods periods, fewer than $minimum_periods"
    }
  }
  set rtl [gate_compare::read_log [file join $folder rtl_events.log]]
  set gate [gate_compare::read_log [file join $folder gate_events.log]]
  set difference [gate_compare::compare $rtl $gate]
  if {$difference ne ""} { lappend problems $difference }
  if {[llength $problems] == 0} {
    puts "seed $seed: pass, [llength $rtl] events agree, [gate_compare::phase_events $rtl] phase events"
  }
  return $problems
}

# Listed misses
# A seed listed in signoff/pending as ctrl_gate:seedN is a known miss. It is
# run and printed, and fails the test only if it passes, so that the row is
# taken out once the logic is mended.
set listed {}
set handle [open [file join $root signoff pending] r]
foreach line [split [read $handle] "\n"] {
  if {[regexp {^ctrl_gate:seed([0-9]+)\s} $line -> seed]} { lappend listed $seed }
}
close $handle

set failed 0
set missed 0
foreach seed $seeds {
  if {[catch {run_seed $seed} problems]} {
    set problems [list "could not run: $problems"]
  }
  set verdict [expr {$seed in $listed ? "MISS (listed)" : "FAIL"}]
  foreach problem [lrange $problems 0 19] {
    puts "seed $seed: $verdict $problem"
  }
  if {[llength $problems] > 0 && $seed in $listed} {
    incr missed
  } elseif {[llength $problems] > 0} {
    incr failed
  } elseif {$seed in $listed} {
    puts "seed $seed: FAIL listed as a miss in signoff/pending but passes"
    incr failed
  }
}
puts "gate-level runs: [expr {[llength $seeds] - $failed - $missed}] passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
