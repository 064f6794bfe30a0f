# Fits and parsers of the model benches: known answers, both orders, bad inputs
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build model test]
file mkdir $build
source [file join $root model bench_lib.tcl]
set failures 0

proc check {name ok detail} {
  global failures
  if {$ok} {
    puts "PASS $name: $detail"
  } else {
    puts "FAIL $name: $detail"
    incr failures
  }
}

proc near {a b tolerance} { return [expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-30)}] }

# A case that must stop the bench, run in its own tclsh
proc must_fail {name body} {
  global root build
  set script [file join $build case_$name.tcl]
  set handle [open $script w]
  puts $handle "source [list [file join $root model bench_lib.tcl]]"
  puts $handle $body
  puts $handle "puts reached_end"
  close $handle
  set status [catch {exec tclsh $script} output]
  check "$name stops" [expr {$status != 0 && ![string match *reached_end* $output]}] \
    [lindex [split $output \n] 0]
}

# Line fit
lassign [bench::line_fit {0 1 2 4} {2 5 8 14}] a b
check "line fit" [expr {[near $a 2 1e-12] && [near $b 3 1e-12]}] "a $a, b $b"
lassign [bench::line_fit {4 2 1 0} {-6 0 3 6}] a b
check "line fit falling" [expr {[near $a 6 1e-12] && [near $b -3 1e-12]}] "a $a, b $b"

# Trim sweep file: R = 1 Mohm + 10 kohm per code, rt at 0.45 V, written in both orders
proc trim_file {path order} {
  set handle [open $path w]
  set codes {}
  for {set code 0} {$code < 128} {incr code} { lappend codes $code }
  if {$order eq "down"} { set codes [lreverse $codes] }
  foreach code $codes {
    puts $handle "[expr {$code + 0.25}] [expr {-0.45 / (1e6 + 1e4 * $code)}]"
  }
  close $handle
}
foreach order {up down} {
  set path [file join $build trim_$order.dat]
  trim_file $path $order
  set seg [bench::segments [bench::read_trim $path 0.45]]
  set ok [near [dict get $seg r_fixed] 1e6 1e-9]
  for {set k 0} {$k < 7} {incr k} {
    set ok [expr {$ok && [near [dict get $seg r_seg$k] [expr {1e4 * (1 << $k)}] 1e-6]}]
  }
  check "trim segments, $order" $ok "r_fixed [dict get $seg r_fixed], r_seg6 [dict get $seg r_seg6]"
}
must_fail trim_garbled "bench::read_trim [list [file join $root tests cases model_trim_garbled.dat]] 0.45"
must_fail trim_missing "bench::read_trim [list [file join $root tests cases model_trim_missing.dat]] 0.45"
must_fail trim_absent "bench::read_trim [list [file join $root tests cases model_trim_absent.dat]] 0.45"

# Steps: an ideal trim is 1 LSB everywhere; planted steps are found in both orders
proc ideal {} {
  set f {}
  for {set code 0} {$code < 128} {incr code} { lappend f [expr {1.0 / (20e-6 + 0.2e-6 * $code)}] }
  return $f
}
lassign [bench::trim_steps [ideal]] largest at_largest smallest at_smallest
check "ideal steps" [expr {[near $largest 1 1e-6] && [near $smallest 1 1e-6]}] "largest $largest, smallest $smallest"

# A segment 2 LSB long moves code k+1 and all above it by one more LSB
proc planted {wide narrow} {
  set f {}
  for {set code 0} {$code < 128} {incr code} {
    set p [expr {20e-6 + 0.2e-6 * $code}]
    if {$code > $wide} { set p [expr {$p + 0.2e-6}] }
    if {$code > $narrow} { set p [expr {$p - 0.2e-6}] }
    lappend f [expr {1.0 / $p}]
  }
  return $f
}
foreach {wide narrow} {10 90 90 10} {
  lassign [bench::trim_steps [planted $wide $narrow]] largest at_largest smallest at_smallest
  check "planted steps at $wide and $narrow" [expr {$at_largest == $wide && $at_smallest == $narrow
    && abs($largest - 2) < 0.05 && abs($smallest) < 0.05}] \
    "largest $largest at $at_largest, smallest $smallest at $at_smallest"
}
must_fail steps_rising {
  set f {}
  for {set code 0} {$code < 128} {incr code} { lappend f [expr {1e4 + $code}] }
  bench::trim_steps $f
}
must_fail steps_short { bench::trim_steps {3 2 1} }

# Side 2's ramp start: 0.45 V from 10 mV at 30 kV/s with a 100 ns rise delay ends at 90 us
set start [bench::ramp_start 0.45 0.01 3e4 100e-9 90e-6 65e-6]
check "ramp start" [near $start [expr {90e-6 - 0.44 / 3e4 - 100e-9}] 1e-12] "start [format %.6g $start] s"
must_fail ramp_start_early { bench::ramp_start 0.45 0.01 1e4 100e-9 90e-6 65e-6 }
must_fail ramp_start_flat { bench::ramp_start 0.45 0.01 0 100e-9 90e-6 65e-6 }
must_fail ramp_start_below { bench::ramp_start 0.005 0.01 3e4 100e-9 90e-6 65e-6 }

# Timestep marks: windows given in either order toggle every step inside
foreach {order windows} {forward {{1e-6 1.03e-6} {2e-6 2.02e-6}} reverse {{2e-6 2.02e-6} {1e-6 1.03e-6}}} {
  set points [bench::marks $windows 10e-9]
  set expected {0 0 1.0000u 1 1.0100u 0 1.0200u 1 1.0300u 0 2.0000u 1 2.0100u 0 2.0200u 1}
  check "marks, $order" [expr {$points eq $expected}] $points
}
must_fail marks_overlap { bench::marks {{1e-6 3e-6} {2e-6 4e-6}} 10e-9 }
must_fail marks_reversed { bench::marks {{3e-6 1e-6}} 10e-9 }
must_fail marks_garbled { bench::marks {{1us 3e-6}} 10e-9 }
must_fail marks_no_step { bench::marks {{1e-6 3e-6}} 0 }

# Ramp terms against the corner, conditions given in both orders
set corner [dict create c_ramp 4e-12 ramp_residue 0.008 hold_step -0.0003]
set cold [dict create c_ramp 3.96e-12 ramp_residue 0.0095 hold_step -0.0001]
set hot [dict create c_ramp 4.1e-12 ramp_residue 0.0065 hold_step -0.0006]
foreach {order fits} [list forward [dict create t0 $cold t27 $corner t70 $hot] \
                           reverse [dict create t70 $hot t27 $corner t0 $cold]] {
  set terms [bench::relative_terms $fits $corner]
  check "ramp terms, $order" [expr {[near [dict get $terms c_ramp_scale.t0] 0.99 1e-12]
    && [near [dict get $terms c_ramp_scale.t70] 1.025 1e-12] && [dict get $terms c_ramp_scale.t27] == 1.0
    && [near [dict get $terms ramp_residue_shift.t0] 0.0015 1e-9]
    && [near [dict get $terms ramp_residue_shift.t70] -0.0015 1e-9]
    && [near [dict get $terms hold_step_shift.t70] -0.0003 1e-9] && [dict get $terms hold_step_shift.t27] == 0.0}] \
    "scale t0 [dict get $terms c_ramp_scale.t0], shift t70 [dict get $terms ramp_residue_shift.t70]"
}
must_fail ramp_terms_missing {
  bench::relative_terms [dict create t0 [dict create c_ramp 4e-12 ramp_residue 0.008]] \
    [dict create c_ramp 4e-12 ramp_residue 0.008 hold_step 0]
}
must_fail ramp_terms_garbled {
  bench::relative_terms [dict create t0 [dict create c_ramp 4e-12 ramp_residue 8mV hold_step 0]] \
    [dict create c_ramp 4e-12 ramp_residue 0.008 hold_step 0]
}
must_fail ramp_terms_no_corner {
  bench::relative_terms [dict create t0 [dict create c_ramp 4e-12 ramp_residue 0.008 hold_step 0]] \
    [dict create ramp_residue 0.008 hold_step 0]
}
must_fail ramp_terms_negative {
  bench::relative_terms [dict create t0 [dict create c_ramp -4e-12 ramp_residue 0.008 hold_step 0]] \
    [dict create c_ramp 4e-12 ramp_residue 0.008 hold_step 0]
}

# ngspice logs
set handle [open [file join $root tests cases model_ngspice.log] r]
set text [read $handle]
close $handle
set values [bench::parse_figures $text model_ngspice.log model_ngspice.log]
check "log figures" [expr {[dict size $values] == 4 && [near [dict get $values edge_3] 1.8578e-4 1e-9]
  && [near [dict get $values iref_64] 9.6377e-8 1e-9] && [near [dict get $values timer_s] 8.8913e-7 1e-9]}] \
  "[dict size $values] figures: [dict keys $values]"
must_fail log_failed_measure "
  set handle \[open [list [file join $root tests cases model_ngspice_failed.log]] r\]
  bench::parse_figures \[read \$handle\] failed.log failed.log
"

puts "failures = $failures"
exit [expr {$failures > 0}]
