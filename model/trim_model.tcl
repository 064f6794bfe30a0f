# Trim resistor through the model: steps of the model's frequency against code, in LSB
source [file join [file dirname [info script]] bench_lib.tcl]

bench::setup
set vrt 0.45
bench::spice [bench::deck trim.sp trim.sp [list VRT $vrt]]

# Segments at the corner's temperature; the other parameters come from the
# corner's fitted file, because a trim fault shows in the steps whatever they are
set temp [expr {double($bench::temp)}]
set fit [dict create]
foreach point {0 27 70} {
  set r [bench::read_trim [file join $bench::dir trim_t$point.dat] $vrt]
  foreach {name value} [bench::segments $r] { dict set fit $name.t$point $value }
}
set source [file join $bench::root tests cases model_$bench::corner.params]
if {![file readable $source]} { set source [file join $bench::root tests cases model_tt.params] }
puts "trim_model: bias, comparator and timer parameters from [file tail $source]"

set params [dict create]
set handle [open $source r]
foreach line [split [read $handle] \n] {
  if {[regexp {^(\S+)\s+(\S+)$} $line -> name value] && ![string match #* $name]} {
    dict set params $name $value
  }
}
close $handle
foreach name [dict keys $fit] {
  if {![dict exists $params $name]} { bench::fail "$source has no $name" }
  dict set params $name [dict get $fit $name]
}
set path [file join $bench::dir trim_model.params]
bench::write_params $path "trim segments from [file tail $bench::dir] at the corner, the rest from [file tail $source]" $params

# Frequency at every code, at the corner's temperature and supply
set codes {}
for {set code 0} {$code < 128} {incr code} { lappend codes $code }
set rows [bench::model_sweep $path $codes [list +temp=$temp +vdd=$bench::vdd]]
set f {}
foreach code $codes { lappend f [expr {1.0 / [lindex [dict get $rows $code] 0]}] }
# The frequency goes as 1/R, so its steps at code 0 are 2.4 times those at
# code 127 and the LSB is taken from the line that the period follows.
lassign [bench::trim_steps $f] largest at_largest smallest at_smallest

foreach {name value} $fit { puts "fit_[string map {. _} $name] = [format %.6g $value]" }
puts "f_code0_hz = [format %.3f [lindex $f 0]]"
puts "f_code127_hz = [format %.3f [lindex $f 127]]"
puts "largest_step_code = $at_largest"
puts "smallest_step_code = $at_smallest"
puts "max_step_lsb = [format %.4f $largest]"
puts "min_step_lsb = [format %.4f $smallest]"
