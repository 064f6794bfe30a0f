# Figures from the logs of the stock flow and of flow/timing.tcl

# Plain decimals only, so that INF of a design without paths is no figure
proc flow_number {text what} {
  if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $text]} {
    error "$what is not a number: '$text'"
  }
  return $text
}

# Detailed-route violations of the final iteration, from the router's log and
# from the flow's metrics; the two must agree.
proc flow_route_violations {log_text json_text} {
  set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $log_text]
  if {[llength $counts] == 0} {
    error "no violation count in the detailed-route log"
  }
  set from_log [flow_number [lindex $counts end] "violation count of the log"]

  set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $json_text]
  if {[llength $found] != 2} {
    error "no single detailedroute__route__drc_errors in the route metrics"
  }
  set from_json [flow_number [lindex $found 1] "violation count of the metrics"]

  if {![string is integer -strict $from_log] || $from_log != $from_json} {
    error "the route log gives $from_log violations and the metrics $from_json"
  }
  return $from_log
}

proc flow_section {text start} {
  set begin [string first "== $start ==" $text]
  if {$begin < 0} {
    error "no section '$start'"
  }
  set end [string first "== end " $text $begin+1]
  if {$end < 0} {
    error "section '$start' is not closed"
  }
  return [string range $text $begin $end]
}

# Worst slacks and check_setup counts of one corner
proc flow_corner {text corner} {
  set checks [flow_section $text "check_setup $corner"]
  set unclocked 0
  set unconstrained 0
  regexp {There (?:is|are) (\d+) unclocked register/latch pins?} $checks -> unclocked
  regexp {There (?:is|are) (\d+) unconstrained endpoints?} $checks -> unconstrained

  set slack [flow_section $text "slack $corner"]
  set result [dict create unclocked $unclocked unconstrained $unconstrained]
  foreach {kind name} {max setup min hold} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $slack]
    if {[llength $found] != 2} {
      error "no single worst $kind slack at $corner"
    }
    dict set result $name [flow_number [lindex $found 1] "worst $kind slack at $corner"]
  }
  return $result
}

# Slack of each reported hold path, by its label
proc flow_hold_paths {text} {
  set result [dict create]
  set offset 0
  while {[regexp -start $offset -indices {== hold ([^\n]*) ==\n} $text whole label]} {
    set name [string range $text {*}$label]
    set end [string first "== end hold ==" $text [lindex $whole 1]]
    if {$end < 0} {
      error "hold section '$name' is not closed"
    }
    set body [string range $text [lindex $whole 1] $end]
    set found [regexp -all -inline -line {^[ \t]*(\S+)[ \t]+slack \((?:MET|VIOLATED)\)[ \t]*$} $body]
    if {[llength $found] != 2} {
      error "no single slack in hold section '$name'"
    }
    dict set result $name [flow_number [lindex $found 1] "hold slack of '$name'"]
    set offset $end
  }
  if {[dict size $result] == 0} {
    error "no hold section"
  }
  return $result
}

proc flow_worst {values} {
  if {[llength $values] == 0} {
    error "no value to take the worst of"
  }
  return [tcl::mathfunc::min {*}$values]
}

# Worst setup and hold slack over the corners
proc flow_summary {figures} {
  set setup {}
  set hold {}
  dict for {corner values} $figures {
    lappend setup [dict get $values setup]
    lappend hold [dict get $values hold]
  }
  return [dict create setup [flow_worst $setup] hold [flow_worst $hold]]
}
