# Stock OpenROAD flow on fogtick_ctrl through routing, then its timing at the slow and fast corners
# Run from the project root: tclsh flow/flow.tcl

source [file join [file dirname [info script]] report.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

proc tail_of {path lines} {
  if {![file isfile $path]} {
    return ""
  }
  return [join [lrange [split [read_text $path] "\n"] end-$lines end] "\n"]
}

set root [pwd]
set netlist build/fogtick_ctrl_cells.v
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
if {![file isfile flow/config.mk]} {
  fail "run from the project root"
}

# Netlist
# The flow must place the very netlist that the gate-level test and the
# supply bench read, so a stale one stops the run instead of being rebuilt here.
if {![file isfile $netlist]} {
  fail "missing $netlist (make build/fogtick_ctrl_cells.spice)"
}
foreach source [glob rtl/fogtick_ctrl*.sv] {
  if {[file mtime $source] > [file mtime $netlist]} {
    fail "$netlist is older than $source (make build/fogtick_ctrl_cells.spice)"
  }
}

# Work folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set work [file join $::env(SIGNOFF_DIR) flow]
} else {
  set work [file join $root build flow work]
}
file delete -force $work
file mkdir $work

set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
  WORK_HOME=$work PROJECT_ROOT=$root]

proc flow_variable {name} {
  global make
  if {[catch {exec {*}$make print-$name 2>@1} text]} {
    fail "cannot read $name from the flow: $text"
  }
  if {![regexp -line "^$name: (.+)$" $text -> value]} {
    fail "cannot read $name from the flow"
  }
  return [string trim $value]
}

# Placement and routing
set log [file join $work make.log]
puts "flow: placing and routing $netlist in $work"
if {[catch {exec {*}$make route >& $log}]} {
  puts stderr [tail_of $log 30]
  fail "the stock flow stopped, see $log"
}

set results [flow_variable RESULTS_DIR]
set logs [flow_variable LOG_DIR]
set odb [file join $results 5_route.odb]
if {![file isfile $odb]} {
  fail "the flow wrote no $odb"
}

# The flow's netlist must still be the project's, byte for byte.
if {[read_text [file join $results 1_2_yosys.v]] ne [read_text $netlist]} {
  fail "the flow placed another netlist than $netlist, or it changed during the run"
}
if {[catch {flow_route_violations [read_text $logs/5_2_route.log] \
    [read_text $logs/5_2_route.json]} violations]} {
  fail $violations
}

# Timing, one corner per session
# A session with both corners would give the generated clocks a latency that
# mixes them, so each corner is loaded alone.
set libraries [dict create slow [flow_variable SLOW_LIB_FILES] fast [flow_variable FAST_LIB_FILES]]
set rcx [flow_variable RCX_RULES]
set figures [dict create]
dict for {corner library} $libraries {
  set corner_log [file join $work timing_$corner.log]
  set ::env(FOGTICK_CORNER) $corner
  set ::env(FOGTICK_LIB) $library
  set ::env(FOGTICK_ODB) $odb
  set ::env(FOGTICK_SDC) [file join $root flow fogtick_ctrl.sdc]
  set ::env(FOGTICK_RCX) $rcx
  set ::env(FOGTICK_SPEF) [file join $work 6_$corner.spef]
  if {[catch {exec openroad -no_init -no_splash -threads 2 -exit \
      [file join $root flow timing.tcl] >& $corner_log}]} {
    puts stderr [tail_of $corner_log 30]
    fail "timing at $corner stopped, see $corner_log"
  }
  set text [read_text $corner_log]
  if {[catch {
    dict set figures $corner [flow_corner $text $corner]
    dict set figures $corner paths [flow_hold_paths $text]
  } message]} {
    fail "$corner_log: $message"
  }
}

# Figures
set summary [flow_summary $figures]
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $summary setup]"
puts "hold_slack_ns = [dict get $summary hold]"

dict for {corner values} $figures {
  puts "$corner: worst setup slack [dict get $values setup] ns, worst hold slack [dict get $values hold] ns,\
    [dict get $values unclocked] unclocked register pins, [dict get $values unconstrained] unconstrained endpoints"
  dict for {path slack} [dict get $values paths] {
    puts "$corner: hold slack $slack ns from $path"
  }
}
