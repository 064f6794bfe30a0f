#!/usr/bin/env tclsh
# Known answers for the reset test's reading of a run log
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts reset_test.tcl]

proc reset_log {name} {
  global root
  set handle [open [file join $root tests cases reset_$name.log] r]
  set text [read $handle]
  close $handle
  return $text
}

test clean {every output known after reset} -body {
  regexp -all 1 [reset_test::unknown_after [reset_log clean]]
} -result 0

test two-unknown {two unknown outputs are counted} -body {
  regexp -all 1 [reset_test::unknown_after [reset_log two_unknown]]
} -result 2

test merge {masks of two cases add bit by bit, in either order} -body {
  list [reset_test::merge 000000000000000000000101 000000000000000000000110] \
    [reset_test::merge 000000000000000000000110 000000000000000000000101]
} -result {000000000000000000000111 000000000000000000000111}

test known-start {outputs known before reset fail} -body {
  reset_test::unknown_after [reset_log known_start]
} -returnCodes error -match glob -result {*known before reset*}

test garbled {a short or unknown mask fails} -body {
  reset_test::unknown_after [reset_log garbled]
} -returnCodes error -match glob -result {*no result*}

test empty {an empty log fails} -body {
  reset_test::unknown_after ""
} -returnCodes error -match glob -result {*no result*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "reset test reader: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
