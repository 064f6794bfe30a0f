#!/usr/bin/env tclsh
# Gate-level copy of fogtick_ctrl with a random transport delay per cell, plus its monitors
# Usage: tclsh scripts/gate_netlist.tcl NETLIST.json SEED OUT.v
package require json

if {[llength $argv] != 3} {
  puts stderr "usage: gate_netlist.tcl NETLIST.json SEED OUT.v"
  exit 2
}
lassign $argv json_file seed out_file

set min_delay 0.1
set max_delay 2.4
set clock_pins {CLK CLK_N GATE GATE_N}
set async_pins {RESET_B SET_B RESET SET}
set event_ports {c1 c2 done1 done2}
set kept_gate {^sky130_fd_sc_hd__(and|or|nand|nor)[2-4]_[0-9]+$}
set sequential {^sky130_fd_sc_hd__(df|dl|edf|sdf)}

set handle [open $json_file r]
set netlist [json::json2dict [read $handle]]
close $handle
if {![dict exists $netlist modules fogtick_ctrl]} {
  error "$json_file holds no module fogtick_ctrl"
}
set module [dict get $netlist modules fogtick_ctrl]

# Net names
# Port bits keep their port names, other bits become n<bit>. The public name
# of a bit is kept for messages.
set verilog_name [dict create]
set port_direction [dict create]
set port_width [dict create]
dict for {port info} [dict get $module ports] {
  set bits [dict get $info bits]
  dict set port_direction $port [dict get $info direction]
  dict set port_width $port [llength $bits]
  for {set index 0} {$index < [llength $bits]} {incr index} {
    set bit [lindex $bits $index]
    if {[llength $bits] == 1} {
      dict set verilog_name $bit $port
    } else {
      dict set verilog_name $bit "$port\[$index\]"
    }
  }
}

set public_name [dict create]
dict for {name info} [dict get $module netnames] {
  if {[dict exists $info hide_name] && [dict get $info hide_name]} continue
  set bits [dict get $info bits]
  for {set index 0} {$index < [llength $bits]} {incr index} {
    set bit [lindex $bits $index]
    set label [expr {[llength $bits] == 1 ? $name : "$name\[$index\]"}]
    if {![dict exists $public_name $bit] ||
        [string length $label] < [string length [dict get $public_name $bit]]} {
      dict set public_name $bit $label
    }
  }
}

proc vname {bit} {
  global verilog_name
  if {$bit eq "0"} { return "1'b0" }
  if {$bit eq "1"} { return "1'b1" }
  if {$bit eq "x" || $bit eq "z"} { error "undriven constant $bit in the netlist" }
  if {[dict exists $verilog_name $bit]} { return [dict get $verilog_name $bit] }
  return "n$bit"
}

proc label {bit} {
  global public_name
  if {[dict exists $public_name $bit]} { return [dict get $public_name $bit] }
  return "n$bit"
}

# Drivers
set driver [dict create]
set cells [dict get $module cells]
dict for {name cell} $cells {
  set type [dict get $cell type]
  if {![dict exists $cell port_directions]} {
    error "cell $name ($type) has no pin directions"
  }
  dict for {pin direction} [dict get $cell port_directions] {
    if {$direction ne "output"} continue
    foreach bit [dict get $cell connections $pin] {
      if {[dict exists $driver $bit]} { error "bit $bit has two drivers" }
      dict set driver $bit [list $name $pin]
    }
  }
}
dict for {port direction} $port_direction {
  if {$direction ne "input"} continue
  foreach bit [dict get $module ports $port bits] {
    dict set driver $bit [list port $port]
  }
}

# Phase-control sequential cells
proc cell_block {name cell} {
  set attributes [dict get $cell attributes]
  if {[dict exists $attributes hdlname]} {
    return [lindex [dict get $attributes hdlname] 0]
  }
  if {[dict exists $attributes src]} {
    set file [lindex [split [dict get $attributes src] :] 0]
    switch -glob -- $file {
      *fogtick_ctrl_phase.sv { return u_phase }
      *fogtick_ctrl_search.sv - *fogtick_ctrl_clock_gate.sv { return u_search }
    }
  }
  foreach pin {Q Q_N} {
    if {[dict exists $cell connections $pin]} {
      set label [label [lindex [dict get $cell connections $pin] 0]]
      if {[string match u_phase.* $label]} { return u_phase }
      if {[string match u_search.* $label]} { return u_search }
    }
  }
  return ""
}

set phase_cells {}
dict for {name cell} $cells {
  if {![regexp $sequential [dict get $cell type]]} continue
  set block [cell_block $name $cell]
  if {$block eq ""} { error "sequential cell $name cannot be placed in a block" }
  if {$block eq "u_phase"} { lappend phase_cells $name }
}
if {[llength $phase_cells] == 0} { error "no sequential cell of the phase control found" }

# Clocking rule
set violations {}
set rule_bits [dict create]

proc source_ok {bit role} {
  global driver cells sequential event_ports
  if {![dict exists $driver $bit]} { return "undriven" }
  lassign [dict get $driver $bit] name pin
  if {$name eq "port"} {
    if {$pin in $event_ports} { return "" }
    if {$pin eq "rst_n" && $role ne "clock"} { return "" }
    return "input $pin"
  }
  set type [dict get $cells $name type]
  if {[regexp $sequential $type] && $pin in {Q Q_N}} { return "" }
  return "$type $name"
}

foreach name $phase_cells {
  set cell [dict get $cells $name]
  set type [dict get $cell type]
  dict for {pin bits} [dict get $cell connections] {
    if {$pin in $clock_pins} {
      set role clock
    } elseif {$pin in $async_pins} {
      set role async
    } else {
      continue
    }
    set bit [lindex $bits 0]
    dict set rule_bits $bit 1
    set problem [source_ok $bit $role]
    if {$problem eq ""} continue
    lassign [dict get $driver $bit] gate out_pin
    set gate_cell [expr {$gate eq "port" ? {} : [dict get $cells $gate]}]
    if {$gate ne "port" && [regexp $kept_gate [dict get $gate_cell type]]} {
      set attributes [dict get $gate_cell attributes]
      if {![dict exists $attributes keep] && ![dict exists $attributes dont_touch]} {
        lappend violations "$name.$pin: [label $bit] comes from $problem, which is not kept"
        continue
      }
      dict for {input_pin input_bits} [dict get $gate_cell connections] {
        if {[dict get $gate_cell port_directions $input_pin] ne "input"} continue
        set inner [source_ok [lindex $input_bits 0] $role]
        if {$inner ne ""} {
          lappend violations "$name.$pin: input $input_pin of $gate comes from $inner"
        }
      }
      continue
    }
    lappend violations "$name.$pin: [label $bit] comes from $problem"
  }
}
if {[llength $violations] > 0} {
  foreach line $violations { puts stderr "rule: $line" }
  error "[llength $violations] clocking rule violations"
}

# Netlist with transport delays
# Each output is copied once at time zero and then on every change, so no
# change at time zero is lost to the order in which processes start.
expr {srand($seed)}
set lines [list "// fogtick_ctrl with transport delays, seed $seed, written by scripts/gate_netlist.tcl" \
  {`timescale 1ns / 1ps} "" "module fogtick_ctrl_gate ("]
set port_lines {}
dict for {port direction} $port_direction {
  set width [dict get $port_width $port]
  set range [expr {$width > 1 ? "\[[expr {$width - 1}]:0\] " : ""}]
  set kind [expr {$direction eq "input" ? "input " : "output"}]
  lappend port_lines "  $kind logic $range$port"
}
lappend lines [join $port_lines ",\n"] ");" ""

set declared [dict create]
dict for {name cell} $cells {
  dict for {pin bits} [dict get $cell connections] {
    foreach bit $bits {
      set vn [vname $bit]
      if {[string match n* $vn] && ![dict exists $declared $vn]} {
        dict set declared $vn 1
        lappend lines "  logic $vn;"
      }
    }
  }
}
lappend lines ""

set index 0
foreach name [lsort -dictionary [dict keys $cells]] {
  set cell [dict get $cells $name]
  set delay [format %.3f [expr {$min_delay + ($max_delay - $min_delay) * rand()}]]
  set pins {}
  set delayed {}
  dict for {pin bits} [dict get $cell connections] {
    set bit [lindex $bits 0]
    if {[dict get $cell port_directions $pin] eq "output"} {
      set raw "raw[incr index]"
      lappend lines "  logic $raw;"
      lappend pins ".$pin\($raw\)"
      lappend delayed "  always begin [vname $bit] <= #($delay) $raw; @($raw); end"
    } else {
      lappend pins ".$pin\([vname $bit]\)"
    }
  }
  set instance [string map {. _ $ _} $name]
  lappend lines "  [dict get $cell type] c$instance ([join $pins {, }]);" {*}$delayed
}
lappend lines ""

# Monitors
set count 0
foreach bit [lsort -dictionary [dict keys $rule_bits]] {
  lappend lines "  fogtick_gate_pulse_monitor #(.NAME(\"[label $bit]\")) pulse[incr count] (.net([vname $bit]));"
}
foreach name $phase_cells {
  set cell [dict get $cells $name]
  set clock ""
  set falling 0
  set watched {}
  dict for {pin bits} [dict get $cell connections] {
    if {[dict get $cell port_directions $pin] ne "input"} continue
    set vn [vname [lindex $bits 0]]
    switch -- $pin {
      CLK - GATE { set clock $vn }
      CLK_N - GATE_N { set clock $vn; set falling 1 }
      default { lappend watched $vn }
    }
  }
  if {[string match *GATE* [dict keys [dict get $cell connections]]]} {
    error "latch $name in the phase control"
  }
  set q [lindex [dict get $cell connections Q] 0]
  lappend lines "  fogtick_gate_edge_monitor #(.NAME(\"[label $q]\"), .FALLING($falling), .WIDTH([llength $watched]))\
edge[incr count] (.clk($clock), .pins(\{[join $watched {, }]\}));"
}
lappend lines "" "endmodule" ""

set handle [open $out_file w]
puts $handle [join $lines "\n"]
close $handle
puts "wrote $out_file: [dict size $cells] cells, [llength $phase_cells] phase flip-flops,\
[dict size $rule_bits] clock and reset nets: [lmap bit [lsort [dict keys $rule_bits]] {label $bit}]"
