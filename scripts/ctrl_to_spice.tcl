# Synthesise fogtick_ctrl on sky130_fd_sc_hd and write it as one SPICE subcircuit
# Run from the project root: yosys -c scripts/ctrl_to_spice.tcl

yosys -import
package require json

set pdk        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty    $pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $pdk/spice/sky130_fd_sc_hd.spice
set out_dir    build
set subckt     fogtick_ctrl_cells
set sources    [lsort [glob rtl/fogtick_ctrl*.sv]]

# Synthesis
# The matched output stages stay separate until every module is mapped, so abc
# gives each copy the same cells.
read_liberty -lib $liberty
read_slang {*}$sources --top fogtick_ctrl --keep-hierarchy -D SYNTHESIS
hierarchy -check -top fogtick_ctrl
synth -top fogtick_ctrl -flatten
# Power-management (lpflow) cells are kept out of the logic.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
# Verilog and JSON views get the same cell and net names.
yosys rename -enumerate
tee -o $out_dir/fogtick_ctrl_cells.stat stat -liberty $liberty
write_verilog -noattr $out_dir/fogtick_ctrl_cells.v
write_json $out_dir/fogtick_ctrl_cells.json

# Pin order of every kit cell, from its SPICE subcircuit
set pin_order [dict create]
set handle [open $cell_spice r]
set text [string map [list "\n+" " "] [read $handle]]
close $handle
foreach line [split $text "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    dict set pin_order $name [regexp -all -inline {\S+} $pins]
  }
}

# Net names
set handle [open $out_dir/fogtick_ctrl_cells.json r]
set netlist [json::json2dict [read $handle]]
close $handle
set module [dict get $netlist modules fogtick_ctrl]

set net_name [dict create]
set port_list {}
dict for {port info} [dict get $module ports] {
  set bits [dict get $info bits]
  set width [llength $bits]
  for {set index 0} {$index < $width} {incr index} {
    set name [expr {$width == 1 ? $port : "$port$index"}]
    dict set net_name [lindex $bits $index] $name
    lappend port_list $name
  }
}

proc net {bit} {
  global net_name
  if {$bit eq "0" || $bit eq "1" || $bit eq "x"} {
    error "constant $bit reached a cell pin; tie cells are expected"
  }
  if {[dict exists $net_name $bit]} {
    return [dict get $net_name $bit]
  }
  return "n$bit"
}

# Subcircuit
set expected {
  vdd vss rst_n ref_clk trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
  trim_in6 c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2
  ext1 ext2 clk_out cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 trim6
}
foreach name [lrange $expected 2 end] {
  if {$name ni $port_list} {
    error "port $name missing from the netlist"
  }
}

set supply [dict create VGND vss VNB vss VPB vdd VPWR vdd]
set lines [list "* fogtick_ctrl on sky130_fd_sc_hd, written by scripts/ctrl_to_spice.tcl" ""]
lappend lines ".subckt $subckt [join $expected { }]"
set count 0
set unconnected 0
foreach cell_name [lsort -dictionary [dict keys [dict get $module cells]]] {
  set cell [dict get $module cells $cell_name]
  set type [dict get $cell type]
  if {![dict exists $pin_order $type]} {
    error "cell $cell_name has type $type, which is not a kit cell"
  }
  set connections [dict get $cell connections]
  set nodes {}
  foreach pin [dict get $pin_order $type] {
    if {[dict exists $supply $pin]} {
      lappend nodes [dict get $supply $pin]
    } elseif {[dict exists $connections $pin]} {
      lappend nodes [net [lindex [dict get $connections $pin] 0]]
    } else {
      # Unconnected output, such as the unused output of a tie cell
      lappend nodes "nc[incr unconnected]"
    }
  }
  incr count
  lappend lines "x$count [join $nodes { }] $type"
}
lappend lines ".ends $subckt" ""

set handle [open $out_dir/$subckt.spice w]
puts $handle [join $lines "\n"]
close $handle
puts "wrote $out_dir/$subckt.spice"
