#!/usr/bin/env tclsh
# Known answers for the logic bench's reading of a case log
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

proc case_log {name} {
  global root
  set handle [open [file join $root tests cases logic_case_$name.log] r]
  set text [read $handle]
  close $handle
  return $text
}

test pass {a clean case gives its counts} -body {
  logic_bench::case_result 0 [case_log pass]
} -result {3 0}

test fail {a case with two failed checks gives two failures} -body {
  logic_bench::case_result 0 [case_log fail]
} -result {5 2}

test crashed {a run that exited with an error fails} -body {
  logic_bench::case_result 1 [case_log pass]
} -returnCodes error -match glob -result {*exited with an error*}

test unfinished {a case that stopped early fails} -body {
  logic_bench::case_result 0 [case_log unfinished]
} -returnCodes error -match glob -result {*did not finish*}

test garbled {counts that disagree with the check lines fail} -body {
  logic_bench::case_result 0 [case_log garbled]
} -returnCodes error -match glob -result {*counts disagree*}

test empty {an empty log fails} -body {
  logic_bench::case_result 0 ""
} -returnCodes error -match glob -result {*did not finish*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "logic bench reader: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
