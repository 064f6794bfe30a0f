#!/usr/bin/env tclsh
# README results table from the spec/values.csv of one sign-off run
package require csv

namespace eval results {
    variable corners {tt ss_cold ff_hot}
    variable begin_marker "<!-- results table: written by scripts/results_table.tcl -->"
    variable end_marker "<!-- end of results table -->"
}

# limits of the locked rows: name -> {min max unit stretch}
proc results::read_limits {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set limits [dict create]
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set start [lindex $block 1]
        set next [string first "\[\[" $text $start]
        set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]} {
            error "spec block without a name in $path"
        }
        set entry [dict create min "" max "" unit "" stretch 0]
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $body -> value]} {
                if {![string is double -strict $value]} {
                    error "row $name: $key is not a number: $value"
                }
                dict set entry $key $value
            }
        }
        if {[regexp -line {^unit\s*=\s*"([^"]*)"} $body -> unit]} {
            dict set entry unit $unit
        }
        if {[regexp -line {^stretch\s*=\s*true} $body]} {
            dict set entry stretch 1
        }
        dict set limits $name $entry
    }
    if {[dict size $limits] == 0} {
        error "no rows in $path"
    }
    return $limits
}

# values.csv rows: row -> corner -> list of {value netlist}
proc results::read_values {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "unparsed line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "row $row at $where: not a number: $value"
        }
        set corner [lindex [split $where " /"] 0]
        set samples {}
        if {[dict exists $values $row $corner]} {
            set samples [dict get $values $row $corner]
        }
        lappend samples [list $value $netlist]
        dict set values $row $corner $samples
    }
    return $values
}

proc results::limit_text {entry} {
    set low [dict get $entry min]
    set high [dict get $entry max]
    set unit [dict get $entry unit]
    if {$low ne "" && $high ne "" && $low == -$high} {
        set text "±$high"
    } elseif {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        set text "at least $low"
    }
    return [string trim "$text $unit"]
}

# one value, or the least and greatest of a mismatch run
proc results::cell_text {samples} {
    set numbers {}
    foreach sample $samples {
        lappend numbers [lindex $sample 0]
    }
    set numbers [lsort -real $numbers]
    if {[llength $numbers] == 1} {
        return [lindex $numbers 0]
    }
    return "[lindex $numbers 0] to [lindex $numbers end] ([llength $numbers] samples)"
}

proc results::table {limits values run} {
    variable corners
    set lines [list "Figures from $run." "" \
        "| Row | Limit | [join $corners { | }] | Netlist |" \
        "|---|---|[string repeat ---| [llength $corners]]---|"]
    dict for {row entry} $limits {
        set cells {}
        set netlists {}
        foreach corner $corners {
            if {[dict exists $values $row] && [dict exists [dict get $values $row] $corner]} {
                set samples [dict get $values $row $corner]
                lappend cells [cell_text $samples]
                foreach sample $samples {
                    lappend netlists [lindex $sample 1]
                }
            } else {
                lappend cells ""
            }
        }
        if {[join $cells ""] eq ""} {
            set cells [lreplace $cells 0 0 "no figure"]
        }
        set name $row
        if {[dict get $entry stretch]} {
            append name " (stretch)"
        }
        set netlist [join [lsort -unique $netlists] ", "]
        set netlist [string map {layout extracted} $netlist]
        lappend lines "| $name | [limit_text $entry] | [join $cells { | }] | $netlist |"
    }
    return [join $lines "\n"]
}

# the table replaces the lines between the two markers
proc results::update_readme {path table} {
    variable begin_marker
    variable end_marker
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set begin [string first $begin_marker $text]
    set end [string first $end_marker $text]
    if {$begin < 0 || $end < $begin} {
        error "markers not found in $path"
    }
    set head [string range $text 0 [expr {$begin + [string length $begin_marker] - 1}]]
    set tail [string range $text $end end]
    set channel [open $path w]
    puts -nonewline $channel "$head\n$table\n$tail"
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: results_table.tcl LIMITS VALUES_CSV RUN README"
        exit 2
    }
    lassign $argv limits_path values_path run readme
    if {[catch {
        set table [results::table [results::read_limits $limits_path] \
            [results::read_values $values_path] $run]
        results::update_readme $readme $table
    } message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
