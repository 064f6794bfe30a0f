#!/usr/bin/env tclsh
# Logic bench: fogtick_ctrl around the real-number model in Icarus, one run per case
# Prints each case's checks and failures, then checks = N and failures = N over all cases.

namespace eval logic_bench {}

# Checks and failures of one case from its exit status and log. A run that
# crashed, stopped early or printed no counts is an error, never a pass.
proc logic_bench::case_result {status text} {
  if {$status != 0} { error "the simulation exited with an error" }
  if {![string match "*case finished*" $text]} { error "the case did not finish" }
  if {![regexp -line {^checks = ([0-9]+)$} $text -> checks]} { error "no check count" }
  if {![regexp -line {^failures = ([0-9]+)$} $text -> failures]} { error "no failure count" }
  set failed [regexp -all -line {^check FAIL } $text]
  set passed [regexp -all -line {^check pass } $text]
  if {$checks == 0 || $failed != $failures || $passed + $failed != $checks} {
    error "counts disagree: $checks checks, $failures failures, $passed and $failed check lines"
  }
  return [list $checks $failures]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} return

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join build logic bench]
file mkdir $work
set parallel 2

proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

set corners {tt ss_cold ff_hot}
foreach corner $corners {
  set file [file join tests cases model_$corner.params]
  if {![file readable $file]} { fail "cannot read $file" }
  dict set params $corner [file normalize $file]
}

# Cases: name, corner and extra plusargs
set cases {}
foreach code {0 1 32 63 64 65 100 126 127} {
  lappend cases [list "target $code" tt [list +case=target +target=$code]]
}
foreach {code fraction} {20 0.2 21 0.8 90 0.2 91 0.8} {
  lappend cases [list "between [expr {$code + $fraction}]" tt \
    [list +case=between +target=$code +fraction=$fraction]]
}
foreach corner $corners {
  lappend cases [list "corner $corner" $corner {+case=corner}]
}
foreach name {ref_late ref_absent ref_single_edge ref_stop_restore ref_lost_after_done trim_load
              stall reset_during_search lp_change hold_above low_at_begin} {
  lappend cases [list $name tt [list +case=$name]]
}
foreach corner $corners {
  foreach name {overrun_fits overrun_misses} {
    lappend cases [list "$name $corner" $corner [list +case=$name]]
  }
}

set sources [list {*}[lsort [glob rtl/fogtick_ctrl*.sv]] model/fogtick_osc.sv rtl/tb/fogtick_logic_tb.sv]
set program [file join $work logic.vvp]
if {[catch {exec iverilog -g2012 -Wno-timescale -s fogtick_logic_tb -o $program {*}$sources 2>@1} message]} {
  fail "iverilog: $message"
}

# Runs, at most $parallel at once
set queue $cases
set running 0
set results [dict create]

proc start_next {} {
  global queue running program params work
  if {[llength $queue] == 0} return
  set queue [lassign $queue case]
  lassign $case name corner arguments
  set log [file join $work [string map {" " _} $name].log]
  set pipe [open [list |vvp -n $program +params=[dict get $params $corner] {*}$arguments 2>@1] r]
  fconfigure $pipe -blocking 0
  fileevent $pipe readable [list collect $pipe $name $log]
  set ::output($pipe) ""
  incr running
}

proc collect {pipe name log} {
  global running results
  append ::output($pipe) [read $pipe]
  if {![eof $pipe]} return
  fconfigure $pipe -blocking 1
  set status [catch {close $pipe} message]
  set text $::output($pipe)
  unset ::output($pipe)
  set handle [open $log w]
  puts -nonewline $handle $text
  close $handle
  dict set results $name [list $status $text]
  incr running -1
  start_next
  if {$running == 0} { set ::finished 1 }
}

for {set k 0} {$k < $parallel} {incr k} { start_next }
vwait finished

# Results
set checks 0
set failures 0
set broken 0
foreach case $cases {
  set name [lindex $case 0]
  lassign [dict get $results $name] status text
  if {[catch {logic_bench::case_result $status $text} result]} {
    puts "case $name: $result"
    foreach line [lrange [split [string trim $text] "\n"] end-4 end] { puts "  $line" }
    incr broken
    continue
  }
  lassign $result case_checks case_failures
  foreach line [split $text "\n"] {
    if {[string match "check FAIL*" $line]} { puts "  $line" }
  }
  puts "case $name: $case_checks checks, $case_failures failures"
  incr checks $case_checks
  incr failures $case_failures
}
puts "cases = [llength $cases]"
puts "checks = $checks"
puts "failures = [expr {$failures + $broken}]"
if {$broken > 0} { fail "$broken cases did not finish" }
