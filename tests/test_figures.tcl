#!/usr/bin/env tclsh
# Known answers for the bench figures in scripts/figures.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# frequency and error
test frequency-nominal {eight periods of 30.52 us give 32768 Hz} -body {
    near [figures::error_pct [figures::frequency 1e-3 [expr {1e-3 + 8 / 32768.0}] 8]] 0.0 1e-9
} -result 1

test frequency-half-count {a period count off by two shows as -50 %} -body {
    near [figures::error_pct [figures::frequency 0.0 [expr {16 / 32768.0}] 8]] -50.0 1e-9
} -result 1

test frequency-swapped-edges {edges in the wrong order fail} -body {
    figures::frequency 2e-3 1e-3 8
} -returnCodes error -match glob -result {bad edge times*}

# worst deviation, unequal values in both orders
test worst-order-a {negative deviation is the larger} -body {
    near [figures::worst_deviation_pct 100.0 {101.0 98.0}] -2.0 1e-9
} -result 1

test worst-order-b {same values, other order} -body {
    near [figures::worst_deviation_pct 100.0 {98.0 101.0}] -2.0 1e-9
} -result 1

test worst-positive {positive deviation keeps its sign} -body {
    near [figures::worst_deviation_pct 100.0 {99.5 103.0}] 3.0 1e-9
} -result 1

# line sensitivity
test line-known {2 Hz spread on 100 Hz over 0.5 V is 4 %/V} -body {
    near [figures::line_sensitivity {100.0 102.0 101.0} 100.0 0.5] 4.0 1e-9
} -result 1

test line-order {order of the frequencies does not matter} -body {
    near [figures::line_sensitivity {102.0 100.0 101.0} 100.0 0.5] 4.0 1e-9
} -result 1

# whole reports from logs
test report-calibrate {typical calibration log} -body {
    figures::report calibrate [figures::read_log [file join $cases calibrate_typical.log]]
} -output "freq_err_pct = 0.0000\ncal_time_ms = 4.5000\n"

test curve-drift {change from 27 C, one point a run, in temperature order} -body {
    figures::curve drift [figures::read_log [file join $cases drift_unequal.log]]
} -result "0 1.6667\n27 0.0000\n70 -0.8130"

test curve-garbled {a garbled run stops the curve} -body {
    figures::curve drift [figures::read_log [file join $cases drift_garbled.log]]
} -returnCodes error -match glob -result "*"

test curve-unknown {no curve for a bench without one} -body {
    figures::curve calibrate [figures::read_log [file join $cases drift_unequal.log]]
} -returnCodes error -result "no curve for bench: calibrate"

test report-drift {the 0 C run is furthest from 27 C} -body {
    figures::report drift [figures::read_log [file join $cases drift_unequal.log]]
} -output "drift_pct = 1.6667\nf27_err_pct = 0.0576\n"

test report-garbled {a value that is not a number fails} -body {
    figures::report drift [figures::read_log [file join $cases drift_garbled.log]]
} -returnCodes error -match glob -result {not a number*}

test report-missing {a missing value fails} -body {
    figures::report calibrate [figures::read_log [file join $cases drift_unequal.log]]
} -returnCodes error -match glob -result {missing value*}

test report-no-file {a missing log fails} -body {
    figures::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {couldn't open*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
