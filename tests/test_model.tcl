# fogtick_osc around fogtick_ctrl: known periods, the fitted parameter files, and bad parameter files
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build model test]
file mkdir $build
set failures 0

proc check {name ok detail} {
  global failures
  if {$ok} {
    puts "PASS $name: $detail"
  } else {
    puts "FAIL $name: $detail"
    incr failures
  }
}

set sources [concat [list $root/model/fogtick_osc.sv] [lsort [glob $root/rtl/fogtick_ctrl*.sv]] \
  [list $root/tests/cases/model_smoke_tb.sv]]
if {[catch {exec iverilog -g2012 -o $build/smoke.vvp {*}$sources} message]} {
  puts "FAIL compile: $message"
  exit 1
}

proc run {args} {
  global build
  set status [catch {exec vvp -n $build/smoke.vvp {*}$args} output]
  set values [dict create]
  foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
  }
  return [list $status $output $values]
}

# Known answers: T = 2 * C * (V_thr/V_ref) * R with equal rise delays
foreach {code expected} {0 27.0 1 27.216 64 40.824 127 54.432} {
  lassign [run +params=$root/tests/cases/model_known.params +code=$code] status output values
  set ok [expr {$status == 0 && [dict exists $values period_clk_us]}]
  if {$ok} {
    set clk [dict get $values period_clk_us]
    set model [dict get $values period_model_us]
    set ok [expr {abs($clk - $expected) < 1e-3 && abs($model - $expected) < 1e-3}]
    check "known code $code" $ok "clk_out $clk us, period() $model us, expected $expected us"
  } else {
    check "known code $code" 0 "no period: [string range $output 0 200]"
  }
}

# Known answers off the corner: C_ramp scaled at 70 C, residue and hold step moved at 1.4 V and 0 C
foreach {temp vdd expected} {27 1.8 27.0 70 1.8 32.36 48.5 1.8 29.68 27 1.4 24.3 0 1.8 26.88} {
  lassign [run +params=$root/tests/cases/model_known_terms.params +code=0 +temp=$temp +vdd=$vdd] status output values
  set name "known terms at $temp C, $vdd V"
  if {$status == 0 && [dict exists $values period_clk_us]} {
    set clk [dict get $values period_clk_us]
    set model [dict get $values period_model_us]
    check $name [expr {abs($clk - $expected) < 1e-3 && abs($model - $expected) < 1e-3}] \
      "clk_out $clk us, period() $model us, expected $expected us"
  } else {
    check $name 0 "no period: [string range $output 0 200]"
  }
}

# The event run must agree with the closed form on every parameter file
foreach corner {tt ss_cold ff_hot} {
  foreach code {0 47 127} {
    lassign [run +params=$root/tests/cases/model_$corner.params +code=$code] status output values
    if {$status == 0 && [dict exists $values error_pct]} {
      set error [dict get $values error_pct]
      check "$corner code $code" [expr {abs($error) < 0.01}] \
        "clk_out [dict get $values period_clk_us] us against period() [dict get $values period_model_us] us"
    } else {
      check "$corner code $code" 0 "no period: [string range $output 0 200]"
    }
  }
}

# Compensation share from the events of the sweep testbench and from the
# closed form, which starts at the release, one clock-mode fall after the ramp end
set sources [concat [list $root/model/fogtick_osc.sv] [lsort [glob $root/rtl/fogtick_ctrl*.sv]] \
  [list $root/model/model_sweep_tb.sv]]
if {[catch {exec iverilog -g2012 -o $build/sweep.vvp {*}$sources} message]} {
  check "sweep compile" 0 $message
} else {
  set status [catch {exec vvp -n $build/sweep.vvp +params=$root/tests/cases/model_known_kicks.params \
    +codes=0,64} output]
  foreach code {0 64} {
    set name "hold steps at code $code"
    if {$status == 0 && [regexp "code $code period_clk \\S+ period_model \\S+ share (\\S+) share_formula (\\S+)" \
          $output -> share formula]} {
      check $name [expr {abs($share - 5.86 / 13.5) < 1e-5 && abs($formula - 5.71 / 13.5) < 1e-5}] \
        "share $share from events, $formula in closed form"
    } else {
      check $name 0 "no share: [string range $output 0 200]"
    }
  }
}

# Bad parameter files must stop the run
foreach {name file} {garbled model_garbled.params missing model_missing.params
                     unknown model_unknown.params absent model_absent.params
                     missing_scale model_missing_scale.params} {
  lassign [run +params=$root/tests/cases/$file] status output values
  set fatal [regexp {FATAL} $output]
  check "$name file" [expr {$status != 0 && $fatal && ![dict exists $values period_clk_us]}] \
    [lindex [split $output \n] 0]
}

puts "failures = $failures"
exit [expr {$failures > 0}]
