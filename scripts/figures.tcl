#!/usr/bin/env tclsh
# Bench figures from the raw values that a deck prints into run.log

namespace eval figures {
    variable nominal_hz 32768.0
}

# name = number lines of a log; a needed name that is missing or not a number is an error
proc figures::read_log {path} {
    set channel [open $path r]
    set values [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

proc figures::number {values name} {
    if {![dict exists $values $name]} {
        error "missing value: $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "not a number: $name = $value"
    }
    return [expr {double($value)}]
}

# frequency from the first and last of a run of rising edges
proc figures::frequency {first last periods} {
    if {$periods < 1 || $last <= $first} {
        error "bad edge times: first $first, last $last, periods $periods"
    }
    return [expr {$periods / ($last - $first)}]
}

proc figures::error_pct {frequency} {
    variable nominal_hz
    return [expr {($frequency / $nominal_hz - 1.0) * 100.0}]
}

# signed deviation of largest magnitude from a reference
proc figures::worst_deviation_pct {reference others} {
    if {$reference <= 0 || [llength $others] == 0} {
        error "bad reference or empty list"
    }
    set worst 0.0
    foreach value $others {
        set deviation [expr {($value / $reference - 1.0) * 100.0}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# spread over the supply range per volt, against the 1.8 V value
proc figures::line_sensitivity {frequencies reference span_v} {
    if {[llength $frequencies] < 2 || $reference <= 0 || $span_v <= 0} {
        error "need two frequencies, a reference and a span"
    }
    set sorted [lsort -real $frequencies]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / ($reference * $span_v) * 100.0}]
}

proc figures::bench_frequency {values tag} {
    return [frequency [number $values edge_first_${tag}_s] [number $values edge_last_${tag}_s] \
        [number $values periods_${tag}]]
}

proc figures::report {bench values} {
    switch -- $bench {
        calibrate {
            set frequency [bench_frequency $values cal]
            set release [number $values release_s]
            set done [number $values cal_done_s]
            puts "freq_err_pct = [format %.4f [error_pct $frequency]]"
            puts "cal_time_ms = [format %.4f [expr {($done - $release) * 1e3}]]"
        }
        drift {
            set reference [bench_frequency $values t27]
            set others [list [bench_frequency $values t0] [bench_frequency $values t70]]
            puts "drift_pct = [format %.4f [worst_deviation_pct $reference $others]]"
            puts "f27_err_pct = [format %.4f [error_pct $reference]]"
        }
        line {
            set frequencies {}
            foreach tag {v140 v160 v180 v195} {
                lappend frequencies [bench_frequency $values $tag]
            }
            set reference [bench_frequency $values v180]
            puts "sens_pct_per_v = [format %.4f [line_sensitivity $frequencies $reference 0.55]]"
        }
        halfbias {
            set full [bench_frequency $values full]
            set half [bench_frequency $values half]
            puts "shift_pct = [format %.4f [expr {($half / $full - 1.0) * 100.0}]]"
        }
        default {
            error "unknown bench: $bench"
        }
    }
}

# frequency change against temperature (drift, from 27 C) or supply (line,
# from 1.8 V), one point a run
proc figures::curve {bench values} {
    switch -- $bench {
        drift { set points {0 t0 27 t27 70 t70}; set reference t27 }
        line  { set points {1.4 v140 1.6 v160 1.8 v180 1.95 v195}; set reference v180 }
        default { error "no curve for bench: $bench" }
    }
    set base [bench_frequency $values $reference]
    set lines {}
    foreach {x tag} $points {
        set change [expr {([bench_frequency $values $tag] / $base - 1.0) * 100.0}]
        lappend lines "$x [format %.4f $change]"
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    # curve BENCH LOG prints a datasheet curve instead of the bench's figures
    if {[lindex $argv 0] eq "curve"} {
        if {[llength $argv] != 3 || [catch {
            puts [figures::curve [lindex $argv 1] [figures::read_log [lindex $argv 2]]]
        } message]} {
            puts stderr "figures: [expr {[info exists message] ? $message : "usage: figures.tcl curve BENCH LOG"}]"
            exit 1
        }
        exit 0
    }
    # the log defaults to the run folder that signoff gives a post script
    if {[llength $argv] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
        lappend argv [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: figures.tcl BENCH \[LOG\]"
        exit 2
    }
    lassign $argv bench path
    if {[catch {figures::report $bench [figures::read_log $path]} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
