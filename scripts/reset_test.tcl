#!/usr/bin/env tclsh
# Reset test of fogtick_ctrl in Icarus, on the RTL and on the synthesised netlist
# Prints the output bits left unknown after reset in each view and their sum as unknown_outputs.

namespace eval reset_test {}

# The unknown bits of one run as a mask string over the 24 outputs, from its
# log. Outputs that were already known before reset mean that something
# initialised the flip-flops, and the run then proves nothing.
proc reset_test::unknown_after {text} {
  if {![regexp -line {^unknown_start = ([01]{24})$} $text -> start] ||
      ![regexp -line {^unknown_after = ([01]{24})$} $text -> after]} {
    error "no result in the log"
  }
  if {[string first 1 $start] < 0} { error "every output was known before reset" }
  return $after
}

proc reset_test::merge {mask other} {
  set merged ""
  foreach a [split $mask ""] b [split $other ""] { append merged [expr {$a | $b}] }
  return $merged
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} return

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join build logic reset]
file mkdir $work

proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench rtl/tb/fogtick_ctrl_reset_tb.sv
set netlist build/fogtick_ctrl_cells.v

# The netlist is the one that the gate-level test, the flow and the supply bench read.
if {[catch {exec make -f rtl/rtl.mk ctrl-cells 2>@1} message]} {
  fail "could not build $netlist: $message"
}

set views [dict create \
  rtl [list {*}[lsort [glob rtl/fogtick_ctrl*.sv]]] \
  netlist [list -DFUNCTIONAL -DUNIT_DELAY= [file join $models primitives.v] \
    [file join $models sky130_fd_sc_hd.v] $netlist]]

set total 0
dict for {view sources} $views {
  set program [file join $work $view.vvp]
  if {[catch {exec iverilog -g2012 -Wno-timescale -s fogtick_ctrl_reset_tb -o $program \
      {*}$sources $bench 2>@1} message]} {
    fail "$view: iverilog: $message"
  }

  # Unknown bits of all cases together
  set unknown [string repeat 0 24]
  foreach strap {0 1} {
    foreach comparators {0 1} {
      if {[catch {exec vvp -n $program +strap=$strap +comparators=$comparators 2>@1} log]} {
        fail "$view: vvp: $log"
      }
      if {[catch {reset_test::unknown_after $log} after]} {
        fail "$view, strap $strap, comparators $comparators: $after"
      }
      set unknown [reset_test::merge $unknown $after]
    }
  }
  set count [regexp -all 1 $unknown]
  puts "unknown_outputs_$view = $count"
  incr total $count
}
puts "unknown_outputs = $total"
