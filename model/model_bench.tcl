# Model bench: fit fogtick_osc from block runs at one corner, sweep it, and compare with the transistors
source [file join [file dirname [info script]] bench_lib.tcl]

bench::setup
set dir $bench::dir
set root $bench::root
set corner $bench::corner
set vdd_c [expr {double($bench::vdd)}]
set temp_c [expr {double($bench::temp)}]
set inom 100e-9
set codes_bias {0 32 64 96 127}
set codes_whole {0 32 64 96 127}
set code_mid 64

# Shared includes
set cosim [file join $root build fogtick_cosim.so]
if {![file exists $cosim]} { bench::fail "$cosim is missing (make ctrl-cosim)" }
set handle [open [file join $dir kit_cells.spice] w]
puts $handle [bench::kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1}]
close $handle
foreach file {pins.spice logic_cosim.spice} {
  set handle [open [file join $root benches $file] r]
  set text [read $handle]
  close $handle
  set handle [open [file join $dir $file] w]
  puts -nonewline $handle [string map [list {$ROOT} $root] $text]
  close $handle
}

proc label {value} { return [string map {. p} [format %g $value]] }
proc show {name value} { puts "$name = [format %.6g $value]" }

# Trim resistor at 0, 27 and 70 C
set vrt 0.45
bench::spice [bench::deck trim.sp trim.sp [list VRT $vrt]]
set params [dict create corner_temp $temp_c corner_vdd $vdd_c]
foreach point {0 27 70} {
  set r [bench::read_trim [file join $dir trim_t$point.dat] $vrt]
  foreach {name value} [bench::segments $r] { dict set params $name.t$point $value }
}

# Conditions: temperatures at the corner's supply, supplies at its temperature
set conditions {}
foreach point {0 27 70} { lappend conditions [list $point $vdd_c t$point] }
foreach point {1.4 1.8 1.95} { lappend conditions [list $temp_c $point v[string map {. p} $point]] }
set unique [dict create]
foreach condition $conditions {
  lassign $condition t v
  dict set unique "[label $t]_[label $v]" [list $t $v]
}

# Bias at five codes, each condition
set bias [dict create]
dict for {key point} $unique {
  lassign $point t v
  set values [bench::spice [bench::deck bias.sp bias_$key.sp [list TEMP $t VDD $v]]]
  foreach code $codes_bias {
    bench::need $values [list iref_$code vref_$code vthr_$code iramp_$code idis_$code ipre_$code] bias_$key.sp
  }
  dict set bias $key $values
}

proc bias_fit {values codes inom} {
  set lnis {}; set vrefs {}; set ratios {}; set kramps {}; set kdis {}; set kpre {}
  foreach code $codes {
    set i [expr {abs([dict get $values iref_$code])}]
    if {$i < 1e-9} { bench::fail "no bias current at code $code" }
    lappend lnis [expr {log($i / $inom)}]
    lappend vrefs [dict get $values vref_$code]
    lappend ratios [expr {[dict get $values vthr_$code] / [dict get $values vref_$code]}]
    lappend kramps [expr {abs([dict get $values iramp_$code]) / $i}]
    lappend kdis [expr {abs([dict get $values idis_$code]) / $i}]
    lappend kpre [expr {abs([dict get $values ipre_$code]) / $i}]
  }
  lassign [bench::line_fit $lnis $vrefs] vref_ref vref_slope
  lassign [bench::line_fit $lnis $ratios] thr_ratio thr_ratio_slope
  lassign [bench::line_fit $lnis $kramps] kramp kramp_slope
  lassign [bench::line_fit $lnis $kdis] kdis_a kdis_b
  lassign [bench::line_fit $lnis $kpre] kpre_a kpre_b
  set n [llength $codes]
  set kdis_mean 0.0; foreach x $kdis { set kdis_mean [expr {$kdis_mean + $x / $n}] }
  set kpre_mean 0.0; foreach x $kpre { set kpre_mean [expr {$kpre_mean + $x / $n}] }
  return [list vref_ref $vref_ref vref_slope $vref_slope thr_ratio $thr_ratio \
    thr_ratio_slope $thr_ratio_slope kramp $kramp kramp_slope $kramp_slope kdis $kdis_mean kpre $kpre_mean]
}

foreach condition $conditions {
  lassign $condition t v suffix
  foreach {name value} [bias_fit [dict get $bias "[label $t]_[label $v]"] $codes_bias $inom] {
    dict set params $name.$suffix $value
  }
}

# Ramp and hold slopes in the core at the corner, every leaf attached
set key_c "[label $temp_c]_[label $vdd_c]"
set corner_bias [dict get $bias $key_c]
set vthr_mid [dict get $corner_bias vthr_$code_mid]
set iramp_mid [expr {abs([dict get $corner_bias iramp_$code_mid])}]
set idis_mid [expr {abs([dict get $corner_bias idis_$code_mid])}]
set vlow 0.05
set vhigh [expr {0.9 * $vthr_mid}]

proc us {t} { return [format %.4fu [expr {$t * 1e6}]] }

proc slope_run {name code temp vdd vlow vhigh pre2 dis2 chg2_on pre1_off windows {t_pre 0}} {
  set steps ""
  if {$t_pre > 0} {
    set steps [join [list \
      "meas tran chg1_s when v(chg1)=\$&mid rise=1 td=89u" \
      "meas tran release_s when v(c1)=\$&mid fall=1 td=89u" \
      "meas tran pre_from find v(xcore.cn2) at=89.95u" \
      "meas tran pre_to find v(xcore.cn2) at=[us [expr {$t_pre - 5e-9}]]" \
      "meas tran dis_after find v(xcore.cn2) at=[us [expr {$t_pre + 1e-6}]]"] \n]
  }
  set values [bench::spice [bench::deck slope.sp $name.sp [list TEMP $temp VDD $vdd CODE $code \
    VLOW $vlow VHIGH [format %.4f $vhigh] TSTOP 142u PRE2_PWL $pre2 DIS2_PWL $dis2 CHG2_ON $chg2_on \
    PRE1_OFF $pre1_off MARKS [bench::marks $windows 10e-9] STEP_MEASURES $steps]]]
  bench::need $values {start_s low_s high_s hold_a hold_b off_s hold_after cross_s clock_s} $name.sp
  if {$t_pre > 0} { bench::need $values {chg1_s release_s pre_from pre_to dis_after} $name.sp }
  set slope [expr {($vhigh - $vlow) / ([dict get $values high_s] - [dict get $values low_s])}]
  set hold_slope [expr {([dict get $values hold_a] - [dict get $values hold_b]) / 9e-6}]
  if {$slope <= 0 || $hold_slope <= 0} { bench::fail "$name.sp: ramp or hold slope is not positive" }
  set residue [expr {$vlow - $slope * ([dict get $values low_s] - [dict get $values start_s])}]
  set step [expr {[dict get $values hold_after] - ([dict get $values hold_b] \
    - $hold_slope * ([dict get $values off_s] - 139e-6))}]
  set clock [expr {[dict get $values clock_s] - [dict get $values cross_s]}]
  return [list $slope $hold_slope $residue $step $clock [dict get $values hold1] $values]
}

# A first ramp with side 2 idle sets the slope of the comparator runs. Side
# 1's hold is taken to about V_thr on a nominal 4 pF, because its comparator
# does not switch with both inputs near ground.
set ipre_mid [expr {abs([dict get $corner_bias ipre_$code_mid])}]
set pre1_idle [expr {56e-6 + $vthr_mid * 4e-12 / $ipre_mid}]
lassign [slope_run slope_idle $code_mid $temp_c $vdd_c $vlow $vhigh "0 0" "0 0" 72u [us $pre1_idle] \
  {{89.9e-6 93e-6}}] \
  slope hold_slope residue_idle step_idle - hold_idle

# Comparator delays and the timer, each condition, stored at 100 nA. The
# compensation-mode rise is kept as the hold it leaves below V_thr, divided by
# the model's discharge slope, so that the model's V_comp is the circuit's.
set delay_names {fall_clock rise_clock fall_comp fall_clock_lp rise_clock_lp fall_comp_lp timer_s}
set delays [dict create]
dict for {key point} $unique {
  lassign $point t v
  set values_bias [dict get $bias $key]
  set ratio [expr {abs([dict get $values_bias iramp_$code_mid]) / $iramp_mid}]
  set slope_here [expr {$slope * $ratio}]
  set vthr_here [dict get $values_bias vthr_$code_mid]
  set tstop [expr {71e-6 + $vthr_here / $slope_here + 4e-6}]
  set values [bench::spice [bench::deck comparator.sp comparator_$key.sp [list TEMP $t VDD $v CODE $code_mid \
    SLOPE [format %.6g $slope_here] HOLD_START [format %.6g [expr {-0.4e-6 * $slope_here}]] \
    TSTOP [format %.3fu [expr {$tstop * 1e6}]]]]]
  bench::need $values [concat $delay_names {iref_a iref_b vthr_a vthr_b hold_full hold_half}] comparator_$key.sp
  set scale [expr {abs([dict get $values iref_a]) / $inom}]
  set stored [dict create]
  foreach name $delay_names {
    set delay [dict get $values $name]
    if {$delay <= 0} { bench::fail "comparator_$key.sp: $name is not positive" }
    dict set stored [string map {_s {}} $name] [expr {$delay * $scale}]
  }
  set hold_slope_here [expr {$hold_slope * abs([dict get $values_bias idis_$code_mid]) / $idis_mid}]
  foreach {name vthr hold} {rise_comp vthr_a hold_full rise_comp_lp vthr_b hold_half} {
    set delay [expr {([dict get $values $vthr] - [dict get $values $hold]) / $hold_slope_here}]
    if {$delay <= 0} { bench::fail "comparator_$key.sp: the hold ends above V_thr" }
    dict set stored $name [expr {$delay * $scale}]
  }
  dict set delays $key $stored
}
foreach condition $conditions {
  lassign $condition t v suffix
  dict for {name value} [dict get $delays "[label $t]_[label $v]"] { dict set params $name.$suffix $value }
}

# The ramp again at each condition, with side 2 compensating during it as in
# operation: the precharge and discharge switch the mirror's large outputs,
# which moves V_ref and with it the ramp current for several microseconds.
# Side 2's own ramp ends just past V_comp, as it does before a handover. The
# clock-mode rise and fall of side 1 are taken here too, on the core's own ramp
# and hold nodes, and replace the comparator run's figures, because the
# comparator in the core is slower than behind the comparator run's sources.
# The lp-high fall keeps the comparator run's ratio to the full-bias one.
set c_hold [expr {$idis_mid / $hold_slope}]
# Side 1's hold ended tens of mV above I_pre * t / C_hold in the idle run, so
# that offset comes off the precharge length
set pre1_offset [expr {$hold_idle - $ipre_mid * ($pre1_idle - 56e-6) / $c_hold}]
set fits [dict create]
set clock_rise [dict create]
set clock_fall [dict create]
set kicks [dict create]
dict for {key point} $unique {
  lassign $point t v
  set values_bias [dict get $bias $key]
  set iref_here [expr {abs([dict get $values_bias iref_$code_mid])}]
  set iramp_here [expr {abs([dict get $values_bias iramp_$code_mid])}]
  set idis_here [expr {abs([dict get $values_bias idis_$code_mid])}]
  set ipre_here [expr {abs([dict get $values_bias ipre_$code_mid])}]
  set vthr_here [dict get $values_bias vthr_$code_mid]
  set slope_here [expr {$slope * $iramp_here / $iramp_mid}]
  set hold_slope_here [expr {$hold_slope * $idis_here / $idis_mid}]
  set stored [dict get $delays $key]
  set scale [expr {$inom / $iref_here}]
  set t_rise [expr {[dict get $stored rise_comp] * $scale}]
  set t_fall [expr {[dict get $stored fall_comp] * $scale}]
  set t_timer [expr {[dict get $stored timer] * $scale}]
  set t_clock [expr {[dict get $stored rise_clock] * $scale}]
  set vcomp [expr {$vthr_here - $hold_slope_here * $t_rise + $step_idle}]
  set t_set [expr {60e-6 + $vcomp * $c_hold / $ipre_here}]
  set t_pre [expr {90e-6 + ($vthr_here - $vcomp) * $c_hold / $ipre_here + $t_fall + $t_timer}]
  set t_dis [expr {$t_pre + $ipre_here / $idis_here * ($t_fall + $t_timer) + $t_rise}]
  set pre2 "0 0 60u 0 60.001u h [us $t_set] h [us [expr {$t_set + 1e-9}]] 0 90u 0 90.001u h [us $t_pre] h [us [expr {$t_pre + 1e-9}]] 0"
  set dis2 "0 0 [us $t_pre] 0 [us [expr {$t_pre + 1e-9}]] h [us $t_dis] h [us [expr {$t_dis + 1e-9}]] 0"
  set chg2_on [bench::ramp_start $vcomp $residue_idle $slope_here $t_clock 90e-6 65e-6]
  set pre1_off [expr {56e-6 + ($vcomp - $pre1_offset) * $c_hold / $ipre_here}]
  set cross [expr {90e-6 + ($vcomp - $residue_idle) / $slope_here}]
  set windows [list {89.9e-6 93e-6} [list [expr {$cross - 1e-6}] [expr {$cross + 1.2e-6}]]]
  lassign [slope_run slope_$key $code_mid $t $v $vlow $vcomp $pre2 $dis2 [us $chg2_on] [us $pre1_off] \
    $windows $t_pre] \
    slope_fit hold_slope_fit residue step clock - values
  if {$clock <= 0} { bench::fail "slope_$key.sp: the clock-mode rise is not positive" }
  dict set fits $key [dict create c_ramp [expr {$iramp_here / $slope_fit}] ramp_residue $residue \
    hold_step $step c_hold [expr {$idis_here / $hold_slope_fit}]]
  dict set clock_rise $key [expr {$clock / $scale}]

  # Side 1's comparator has rested high since its hold, as the other side's
  # has when its ramp start releases a side for precharge
  set release [expr {[dict get $values release_s] - [dict get $values chg1_s]}]
  if {$release <= 0} { bench::fail "slope_$key.sp: the clock-mode fall is not positive" }
  dict set clock_fall $key [expr {$release / $scale}]

  # Hold steps at the precharge and discharge starts, beyond the model's slopes
  set pre_slope [expr {$hold_slope_fit * $ipre_here / $idis_here}]
  set pre_to [dict get $values pre_to]
  set pre_kick [expr {$pre_to - [dict get $values pre_from] - $pre_slope * ($t_pre - 5e-9 - 90e-6)}]
  set dis_kick [expr {[dict get $values dis_after] + $hold_slope_fit * 1e-6 - $pre_to - $pre_slope * 5e-9}]
  dict set kicks $key [list $pre_kick $dis_kick]
}
set corner_fit [dict get $fits $key_c]
foreach name {c_ramp c_hold ramp_residue hold_step} { dict set params $name [dict get $corner_fit $name] }
set by_suffix [dict create]
foreach condition $conditions {
  lassign $condition t v suffix
  dict set by_suffix $suffix [dict get $fits "[label $t]_[label $v]"]
  set key "[label $t]_[label $v]"
  dict set params rise_clock.$suffix [dict get $clock_rise $key]
  set stored [dict get $delays $key]
  set fall [dict get $clock_fall $key]
  dict set params fall_clock.$suffix $fall
  dict set params fall_clock_lp.$suffix [expr {$fall * [dict get $stored fall_clock_lp] / [dict get $stored fall_clock]}]
  lassign [dict get $kicks $key] pre_kick dis_kick
  dict set params pre_kick.$suffix $pre_kick
  dict set params dis_kick.$suffix $dis_kick
}
foreach {name value} [bench::relative_terms $by_suffix $corner_fit] { dict set params $name $value }

# Parameter file of this run
set run [file join {*}[lrange [file split $dir] end-3 end]]
set path [file join $dir model_$corner.params]
bench::write_params $path "Fitted by the model bench (tclsh model/model_bench.tcl under signoff sim, bench model, corner $corner) in $run" $params
foreach {name value} $params { show "fit_[string map {. _} $name]" $value }

# Every code through the RTL around the model, at the corner, and the codes
# that the share is reported at with lp high
set all {}
for {set code 0} {$code < 128} {incr code} { lappend all $code }
set rows [bench::model_sweep $path $all [list +temp=$temp_c +vdd=$vdd_c]]
set codes_lp [lsort -integer -unique [concat 0 127 $codes_whole]]
set rows_lp [bench::model_sweep $path $codes_lp [list +temp=$temp_c +vdd=$vdd_c +lp=1]]
set handle [open [file join $dir model_sweep.csv] w]
puts $handle "code,period_clk_s,period_formula_s,frequency_hz,compensation_share,compensation_share_formula"
set worst_formula 0.0
foreach code $all {
  lassign [dict get $rows $code] clk formula share share_formula
  puts $handle "$code,$clk,$formula,[expr {1.0 / $clk}],$share,$share_formula"
  set gap [expr {abs($clk - $formula) / $formula * 100}]
  if {$gap > $worst_formula} { set worst_formula $gap }
}
close $handle
show event_vs_formula_max_pct $worst_formula
show comp_share_code0_pct [expr {100 * [lindex [dict get $rows 0] 2]}]
show comp_share_code127_pct [expr {100 * [lindex [dict get $rows 127] 2]}]
show comp_share_lp_code0_pct [expr {100 * [lindex [dict get $rows_lp 0] 2]}]
show comp_share_lp_code127_pct [expr {100 * [lindex [dict get $rows_lp 127] 2]}]

# Whole circuit on transistors at fixed codes, two periods after two settling
# ones: the period still moves by 0.1 % from the second to the third. The
# compensation share is taken in the third period. The run with lp high at the
# middle code gives the share alone, in the second period, to save two periods.
proc whole_run {template name code lp tstop figures} {
  global temp_c
  set values [bench::spice [bench::deck $template $name.sp \
    [list TEMP $temp_c CODE $code LP $lp TSTOP [format %.1fu [expr {$tstop * 1e6}]]]]]
  bench::need $values [concat $figures {ramp_end hold other_end}] $name.sp
  set share [expr {([dict get $values hold] - [dict get $values ramp_end])
    / ([dict get $values other_end] - [dict get $values ramp_end]) * 100}]
  if {$share <= 0} { bench::fail "$name.sp: no compensation share" }
  return [list $values $share]
}

set worst 0.0
set worst_signed 0.0
set worst_share 0.0
set points [open [file join $dir transistor_points.csv] w]
puts $points "code,f_transistor_hz,f_model_hz,share_transistor_pct,share_model_pct"
foreach code $codes_whole {
  set period_model [lindex [dict get $rows $code] 0]
  lassign [whole_run whole.sp whole_$code $code 0 [expr {55e-6 + 5.7 * $period_model}] \
    {edge_1 edge_2 edge_3 edge_4 edge_5}] values share
  set period [expr {([dict get $values edge_5] - [dict get $values edge_3]) / 2.0}]
  if {$period <= 0} { bench::fail "whole_$code.sp: no clock period" }
  set f_transistor [expr {1.0 / $period}]
  set f_model [expr {1.0 / $period_model}]
  set error [expr {($f_model - $f_transistor) / $f_transistor * 100}]
  set share_model [expr {100 * [lindex [dict get $rows $code] 2]}]
  show f_model_code${code}_hz $f_model
  show f_transistor_code${code}_hz $f_transistor
  show error_code${code}_pct $error
  show comp_share_model_code${code}_pct $share_model
  show comp_share_transistor_code${code}_pct $share
  puts $points "$code,$f_transistor,$f_model,$share,$share_model"
  if {abs($error) > $worst} { set worst [expr {abs($error)}]; set worst_signed $error }
  set worst_share [expr {max($worst_share, abs($share_model - $share))}]
}
close $points

set period_model [lindex [dict get $rows_lp $code_mid] 0]
lassign [whole_run whole_share.sp whole_lp_$code_mid $code_mid 1 [expr {55e-6 + 4.1 * $period_model}] \
  edge_2] values share
set share_model [expr {100 * [lindex [dict get $rows_lp $code_mid] 2]}]
show comp_share_lp_model_code${code_mid}_pct $share_model
show comp_share_lp_transistor_code${code_mid}_pct $share
set worst_share [expr {max($worst_share, abs($share_model - $share))}]

show worst_signed_error_pct $worst_signed
show max_error_pct $worst
show comp_share_max_gap_pts $worst_share
