#!/usr/bin/env tclsh
# Known answers for the README results table in scripts/results_table.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results_table.tcl]
set cases [file join $root tests cases]
set limits [results::read_limits [file join $cases results_limits.toml]]
set values [results::read_values [file join $cases results_values.csv]]

# limits
test limit-symmetric {a symmetric row reads as plus or minus} -body {
    results::limit_text [dict get $limits cal_accuracy]
} -result "±1.0 %"

test limit-max {a row with a maximum alone} -body {
    results::limit_text [dict get $limits supply_current]
} -result "at most 1.8 uA"

# cells
test cell-corners {one figure per corner, in corner order} -body {
    lrange [split [results::table $limits $values "run X"] "\n"] 4 4
} -result {{| cal_accuracy | ±1.0 % | -0.076 | -0.14 | 0.17 | extracted, schematic |}}

test cell-samples-order-a {mismatch samples give least and greatest} -body {
    results::cell_text {{0.3 layout} {-0.2 layout} {0.1 layout}}
} -result "-0.2 to 0.3 (3 samples)"

test cell-samples-order-b {same samples, other order} -body {
    results::cell_text {{0.1 layout} {0.3 layout} {-0.2 layout}}
} -result "-0.2 to 0.3 (3 samples)"

test row-no-figure {a row with no value says so} -body {
    lindex [split [results::table $limits $values "run X"] "\n"] end
} -result {| model_agreement | at most 1.0 % | no figure |  |  |  |}

test row-stretch {a stretch row is marked} -body {
    string match "*drift_stretch (stretch) | ±0.75 % | -0.2 to 0.3 (3 samples) |*" \
        [results::table $limits $values "run X"]
} -result 1

# bad input
test values-garbled {a value that is not a number fails} -body {
    results::read_values [file join $cases results_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}

test values-header {a file without the header fails} -body {
    results::read_values [file join $cases results_limits.toml]
} -returnCodes error -match glob -result {unexpected header*}

test values-missing {a missing file fails} -body {
    results::read_values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {couldn't open*}

test readme-markers {a README without markers fails} -body {
    results::update_readme [file join $cases results_values.csv] "table"
} -returnCodes error -match glob -result {markers not found*}

test readme-replace {the table replaces the lines between the markers} -setup {
    set copy [makeFile {} readme_copy.md]
    file copy -force [file join $cases results_readme.md] $copy
} -body {
    results::update_readme $copy "new table"
    set channel [open $copy r]
    set text [read $channel]
    close $channel
    list [string match "*-->\nnew table\n<!-- end*" $text] [string match "*old table*" $text] \
        [string match "*After.*" $text]
} -cleanup {
    removeFile readme_copy.md
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "results table: $passed passed, $failed failed"
exit [expr {$failed > 0}]
