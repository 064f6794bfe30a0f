# Shared steps of the model benches: environment, decks, ngspice runs, fits and the model

namespace eval bench {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable dir ""
  variable header ""
  variable netlist ""
  variable corner ""
  variable vdd 0.0
  variable temp 0.0
}

proc bench::fail {message} {
  puts stderr "model bench: $message"
  exit 1
}

# Environment
proc bench::setup {} {
  variable dir
  variable header
  variable netlist
  variable corner
  variable vdd
  variable temp
  foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
  }
  set dir $::env(SIGNOFF_DIR)
  set header $::env(SIGNOFF_HEADER)
  set netlist $::env(SIGNOFF_NETLIST)
  set corner $::env(SIGNOFF_CORNER)
  set vdd $::env(SIGNOFF_VDD)
  set temp $::env(SIGNOFF_TEMP)
  foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "cannot read $path" }
  }
  if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
    fail "SIGNOFF_VDD or SIGNOFF_TEMP is not a number"
  }
  file mkdir $dir
}

# The kit cells that the core instantiates, taken from the PDK's own netlist
proc bench::kit_cells {names} {
  if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
  set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
  if {[catch {open $path r} handle]} { fail "cannot read $path" }
  set text [read $handle]
  close $handle
  set out ""
  foreach name $names {
    set first [string first "\n.subckt $name " $text]
    if {$first < 0} { fail "no subcircuit $name in $path" }
    set last [string first "\n.ends" $text $first]
    set cell "[string range $text [expr {$first + 1}] [expr {$last + 5}]]\n"
    append out $cell
  }
  return $out
}

# Deck templates from model/decks, with @NAME@ fields
proc bench::deck {template name fields} {
  variable root
  variable dir
  variable header
  variable netlist
  set handle [open [file join $root model decks $template] r]
  set text [read $handle]
  close $handle
  set map [list @HEADER@ $header @NETLIST@ $netlist @DIR@ $dir @ROOT@ $root]
  foreach {key value} $fields { lappend map "@$key@" $value }
  set text [string map $map $text]
  if {[regexp {@[A-Z_]+@} $text field]} { fail "$template: field $field left unset" }
  set path [file join $dir $name]
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
  return $path
}

# One ngspice run; its "name = number" lines come back as a dict
proc bench::spice {deck} {
  set log "[file rootname $deck].log"
  # ngspice writes its model-check notes into the working directory
  set here [pwd]
  cd [file dirname $deck]
  set status [catch {exec ngspice -b $deck > $log 2>@1} message]
  cd $here
  set handle [open $log r]
  set text [read $handle]
  close $handle
  if {$status != 0} { fail "ngspice failed on [file tail $deck]: [string range $message 0 300]" }
  return [parse_figures $text [file tail $deck] $log]
}

# Errors in an ngspice log stop the bench; "name = number" lines are its figures
proc bench::parse_figures {text deck log} {
  foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*Timestep too small.*$}
                   {(?n)^.*no such vector.*$} {(?n)^.*measure.*failed.*$}} {
    if {[regexp -nocase $pattern $text line]} { fail "$deck: $line (see $log)" }
  }
  set values [dict create]
  foreach line [split $text \n] {
    if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s+(from|at|targ)=.*)?\s*$} $line -> name value]} {
      if {![string is double -strict $value]} { fail "$deck: $name is not a number: $value" }
      dict set values $name $value
    }
  }
  return $values
}

proc bench::need {values names deck} {
  foreach name $names {
    if {![dict exists $values $name]} { fail "$deck printed no $name" }
  }
}

# Least-squares line y = a + b*x
proc bench::line_fit {xs ys} {
  set n [llength $xs]
  if {$n < 2} { fail "line fit needs two points" }
  set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
  foreach x $xs y $ys {
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]
    set sxy [expr {$sxy + $x * $y}]
  }
  set den [expr {$n * $sxx - $sx * $sx}]
  if {$den == 0} { fail "line fit over equal x" }
  set b [expr {($n * $sxy - $sx * $sy) / $den}]
  set a [expr {($sy - $b * $sx) / $n}]
  return [list $a $b]
}

# Trim resistor from a DC sweep file of code and rt current (wrdata columns)
proc bench::read_trim {path vrt} {
  if {[catch {open $path r} handle]} { fail "cannot read $path" }
  set r [dict create]
  foreach line [split [read $handle] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2} continue
    lassign $fields x current
    if {![string is double -strict $x] || ![string is double -strict $current]} {
      fail "[file tail $path]: unreadable line: $line"
    }
    set code [expr {int(floor($x))}]
    if {$current == 0} { fail "[file tail $path]: no current at code $code" }
    dict set r $code [expr {$vrt / abs($current)}]
  }
  close $handle
  for {set code 0} {$code < 128} {incr code} {
    if {![dict exists $r $code]} { fail "[file tail $path]: code $code missing" }
  }
  return $r
}

# Fixed part and segments: R(0), and R(2^k) - R(0)
proc bench::segments {r} {
  set fixed [dict get $r 0]
  set out [list r_fixed $fixed]
  for {set k 0} {$k < 7} {incr k} {
    lappend out r_seg$k [expr {[dict get $r [expr {1 << $k}]] - $fixed}]
  }
  return $out
}

# Start of side 2's ramp in the slope run, so that it ends where the clock
# comparator would end it, one rise delay past V_comp, at t_end
proc bench::ramp_start {vcomp residue slope t_rise t_end earliest} {
  if {$slope <= 0} { fail "ramp start needs a positive slope" }
  if {$vcomp <= $residue} { fail "V_comp is below the ramp's start" }
  set start [expr {$t_end - ($vcomp - $residue) / $slope - $t_rise}]
  if {$start < $earliest} { fail "side 2's ramp would start before [format %g $earliest] s" }
  return $start
}

# Ramp terms at each condition against the corner's own: C_ramp as a ratio,
# residue and hold step as offsets
proc bench::relative_terms {fits corner} {
  foreach name {c_ramp ramp_residue hold_step} {
    if {![dict exists $corner $name]} { fail "no $name at the corner" }
  }
  set c_corner [dict get $corner c_ramp]
  if {$c_corner <= 0} { fail "C_ramp at the corner is not positive" }
  set out {}
  dict for {suffix fit} $fits {
    foreach name {c_ramp ramp_residue hold_step} {
      if {![dict exists $fit $name]} { fail "no $name at $suffix" }
      if {![string is double -strict [dict get $fit $name]]} { fail "$name at $suffix is not a number" }
    }
    if {[dict get $fit c_ramp] <= 0} { fail "C_ramp at $suffix is not positive" }
    lappend out c_ramp_scale.$suffix [expr {[dict get $fit c_ramp] / $c_corner}]
    lappend out ramp_residue_shift.$suffix [expr {[dict get $fit ramp_residue] - [dict get $corner ramp_residue]}]
    lappend out hold_step_shift.$suffix [expr {[dict get $fit hold_step] - [dict get $corner hold_step]}]
  }
  return $out
}

# PWL points that toggle every step inside each window {from to}, in
# seconds. A source on them forces timesteps no longer than the step there.
proc bench::marks {windows step} {
  if {$step <= 0} { fail "marks need a positive step" }
  foreach window $windows {
    lassign $window from to
    if {[llength $window] != 2 || ![string is double -strict $from] || ![string is double -strict $to]
        || $to <= $from || $from <= 0} {
      fail "mark window is not {from to}: $window"
    }
  }
  set points [list 0 0]
  set last 0.0
  set level 0
  foreach window [lsort -real -index 0 $windows] {
    lassign $window from to
    if {$from <= $last} { fail "mark windows overlap at [format %g $from] s" }
    set count [expr {int(round(($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
      set level [expr {1 - $level}]
      lappend points [format %.4fu [expr {($from + $k * $step) * 1e6}]] $level
    }
    set last [expr {$from + $count * $step}]
  }
  return $points
}

# Parameter file for fogtick_osc
proc bench::write_params {path comment params} {
  set handle [open $path w]
  puts $handle "# $comment"
  foreach {name value} $params { puts $handle "$name [format %.9g $value]" }
  close $handle
}

# Icarus run of fogtick_ctrl around the model; one line per code
proc bench::model_sweep {params codes {extra {}}} {
  variable root
  variable dir
  set sources [concat [list $root/model/fogtick_osc.sv] [lsort [glob $root/rtl/fogtick_ctrl*.sv]] \
    [list $root/model/model_sweep_tb.sv]]
  set vvp [file join $dir model_sweep.vvp]
  if {[catch {exec iverilog -g2012 -o $vvp {*}$sources} message]} { fail "iverilog: $message" }
  if {[catch {exec vvp -n $vvp +params=$params +codes=[join $codes ,] {*}$extra} output]} {
    fail "model sweep: [string range $output 0 400]"
  }
  set rows [dict create]
  foreach line [split $output \n] {
    if {[regexp {^code (\d+) period_clk (\S+) period_model (\S+) share (\S+) share_formula (\S+)$} $line \
          -> code clk model share formula]} {
      dict set rows $code [list $clk $model $share $formula]
    }
  }
  foreach code $codes {
    if {![dict exists $rows $code]} { fail "model sweep gave no period at code $code" }
  }
  return $rows
}

# Steps of the frequency against code, in LSB of the line that the period
# follows from code 0 to code 127: {largest at smallest at}
proc bench::trim_steps {frequencies} {
  if {[llength $frequencies] != 128} { fail "trim steps need 128 frequencies" }
  set p0 [expr {1.0 / [lindex $frequencies 0]}]
  set pslope [expr {(1.0 / [lindex $frequencies 127] - $p0) / 127.0}]
  if {$pslope <= 0} { fail "frequency does not fall from code 0 to code 127" }
  set largest -1e9
  set smallest 1e9
  for {set code 0} {$code < 127} {incr code} {
    set lsb [expr {1.0 / ($p0 + $pslope * $code) - 1.0 / ($p0 + $pslope * ($code + 1))}]
    set step [expr {([lindex $frequencies $code] - [lindex $frequencies [expr {$code + 1}]]) / $lsb}]
    if {$step > $largest} { set largest $step; set at_largest $code }
    if {$step < $smallest} { set smallest $step; set at_smallest $code }
  }
  return [list $largest $at_largest $smallest $at_smallest]
}
