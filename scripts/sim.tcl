#!/usr/bin/env tclsh
# Calibration at one corner through signoff sim, with its progress as it runs
# Usage: tclsh scripts/sim.tcl CONFIG CORNER OUT
if {[llength $argv] != 3} {
  puts stderr "usage: tclsh scripts/sim.tcl CONFIG CORNER OUT"
  exit 2
}
lassign $argv config corner out

# A stale log of an earlier run must not pass for this one's progress.
file delete -force $out
set log [file join $out spec calibrate $corner run.log]
set command [list signoff sim $config calibrate --corner $corner --out $out]
puts "running: $command"
puts "the deck prints its simulated time every 0.5 ms; a whole calibration takes 30 to 50 minutes"
flush stdout

set pipe [open "|$command 2>@1" r]
fconfigure $pipe -blocking 0 -buffering line
set output {}
set shown 0
set finished 0

proc read_signoff {} {
  global pipe output finished
  while {[gets $pipe line] >= 0} { append output $line \n }
  if {[eof $pipe]} { set finished 1 }
}

# new progress lines of the deck since the last look
proc show_progress {} {
  global log shown
  if {![file exists $log]} { return }
  set channel [open $log r]
  set count 0
  while {[gets $channel line] >= 0} {
    if {![string match "calibrate at *" $line]} { continue }
    incr count
    if {$count > $shown} {
      puts "  [clock format [clock seconds] -format %H:%M:%S]  $line"
      flush stdout
    }
  }
  close $channel
  set shown $count
}

proc poll {} {
  global finished
  show_progress
  if {!$finished} { after 5000 poll }
}

fileevent $pipe readable read_signoff
poll
vwait finished
show_progress

fconfigure $pipe -blocking 1
set status 0
if {[catch {close $pipe} message options]} {
  set code [lindex [dict get $options -errorcode] end]
  set status [expr {[string is integer -strict $code] ? $code : 1}]
}
puts -nonewline $output

# summary of the three figures that calibrate prints
set summary {}
foreach {name label unit} {code "final code" "" freq_err_pct "frequency error" " %" cal_time_ms "calibration time" " ms"} {
  if {[regexp "(?:^|\[ ,\])$name=(\[-+0-9.eE\]+)" $output -> value]} {
    lappend summary "$label $value$unit"
  } else {
    lappend summary "$label missing"
    set status [expr {$status ? $status : 1}]
  }
}
puts "calibrate $corner: [join $summary {, }]"
exit $status
