#!/usr/bin/env tclsh
# Compare the event sequence of the gate-level run with the RTL's
# Usage: tclsh scripts/gate_compare.tcl RTL.log GATE.log [MIN_PHASE_EVENTS]
#
# Each log line is "TIME NAME VALUE". Events of the RTL at one time stamp
# come from one cause and form a group. The gate-level run must show the same
# events in the same order of groups, in any order within a group.

namespace eval gate_compare {
  variable names {clk_out chg1 chg2 dis1 dis2 pre1 pre2 ext1 ext2 clr1}
}

proc gate_compare::read_log {path} {
  variable names
  if {![file readable $path]} { error "cannot read $path" }
  set handle [open $path r]
  set events {}
  set number 0
  set last_time -1.0
  while {[gets $handle line] >= 0} {
    incr number
    if {![regexp {^([0-9]+(?:\.[0-9]+)?) ([a-z_0-9]+) ([01xz])$} $line -> time name value]} {
      close $handle
      error "$path:$number: unreadable line '$line'"
    }
    if {$time < $last_time} {
      close $handle
      error "$path:$number: time goes backwards"
    }
    set last_time $time
    if {$name ni $names} continue
    lappend events [list $time "$name=$value"]
  }
  close $handle
  return $events
}

# Groups of equal time stamps, each a sorted list of events
proc gate_compare::groups {events} {
  set groups {}
  set current {}
  set current_time ""
  foreach event $events {
    lassign $event time label
    if {$time ne $current_time && [llength $current] > 0} {
      lappend groups [list $current_time [lsort $current]]
      set current {}
    }
    set current_time $time
    lappend current $label
  }
  if {[llength $current] > 0} {
    lappend groups [list $current_time [lsort $current]]
  }
  return $groups
}

# Returns "" when the sequences agree, or the first difference
proc gate_compare::compare {rtl_events gate_events} {
  set position 0
  set gate_labels [lmap event $gate_events {lindex $event 1}]
  foreach group [groups $rtl_events] {
    lassign $group time expected
    set count [llength $expected]
    set seen [lsort [lrange $gate_labels $position [expr {$position + $count - 1}]]]
    if {$seen ne $expected} {
      set at [expr {$position < [llength $gate_events] ?
                    [lindex $gate_events $position 0] : "end"}]
      return "RTL group at $time ns is {$expected}, gate events from $at ns are {$seen}"
    }
    incr position $count
  }
  if {$position < [llength $gate_events]} {
    return "gate run has [expr {[llength $gate_events] - $position}] more events, first at\
[lindex $gate_events $position 0] ns: [lindex $gate_events $position 1]"
  }
  return ""
}

proc gate_compare::phase_events {events} {
  return [llength [lsearch -all -glob [lmap event $events {lindex $event 1}] clk_out=*]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: gate_compare.tcl RTL.log GATE.log \[MIN_PHASE_EVENTS\]"
    exit 2
  }
  lassign $argv rtl_log gate_log minimum
  if {$minimum eq ""} { set minimum 1 }
  if {[catch {
    set rtl [gate_compare::read_log $rtl_log]
    set gate [gate_compare::read_log $gate_log]
  } message]} {
    puts stderr "error: $message"
    exit 1
  }
  set phases [gate_compare::phase_events $rtl]
  if {$phases < $minimum} {
    puts stderr "error: the RTL run has $phases phase events, fewer than $minimum"
    exit 1
  }
  set difference [gate_compare::compare $rtl $gate]
  if {$difference ne ""} {
    puts stderr "error: $difference"
    exit 1
  }
  puts "event sequences agree: [llength $rtl] events, $phases phase events"
}
