# Timing constraints of fogtick_ctrl (ns, pF)

# Clock pins behind buffers
# The flow puts clock buffers behind the clock gate, so its output is found by
# walking back from a register that it clocks.
proc fogtick_driver {pin} {
  while {1} {
    set net [get_nets -of_objects [get_pins $pin]]
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} {
      error "no single driver behind $pin"
    }
    set cell [get_cells -of_objects $driver]
    if {![regexp {__(buf|clkbuf|dlygate|clkdlybuf|dlymetal)} [get_property $cell ref_name]]} {
      return $driver
    }
    set pin [get_pins -of_objects $cell -filter "direction == input"]
  }
}

# Event clocks
# A half period of the oscillator is about 15 us. Two rising edges of one
# comparator or timer are at least one compensation apart, and a compensation
# takes at least 27 % of a half period (compensation bench, ss_cold), so the
# event clocks get a 4 us period. c1 and c2 fall at least one comparator fall
# delay (0.14 us) after they rise, so their high phase is 100 ns for the
# flip-flops on the falling edge.
set event_period 4000
create_clock -name c1 -period $event_period -waveform {0 100} [get_ports c1]
create_clock -name c2 -period $event_period -waveform {0 100} [get_ports c2]
create_clock -name done1 -period $event_period [get_ports done1]
create_clock -name done2 -period $event_period [get_ports done2]

# Reference and strap clocks
# rst_n clocks the trim_load strap on its rising edge. It gets the reference
# period, because the strap must settle before the clock gate can pass the
# first reference edge.
set ref_period 953.674
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name rst_n -period $ref_period [get_ports rst_n]

# rst_n also resets the enable latch of the clock gate, where it is no clock.
set_sense -type clock -stop_propagation -clocks [get_clocks rst_n] \
  [all_registers -level_sensitive -clock_pins]

# Generated clocks
# The clock gate's and2 is the master of the search's registers, so that the
# enable latch does not take part in their latency.
create_generated_clock -name ref_gated -source [get_ports ref_clk] -combinational \
  [fogtick_driver u_search.u_restart.u_cell/CLK]

# clk_out is phase1 xor phase2 through a kept and2, and clocks the
# missing-reference count. It rises at the c1 edge that ends side 1's ramp,
# which is every second rising edge of c1.
create_generated_clock -name osc -source [get_ports c1] -divide_by 2 \
  [get_pins u_phase.u_clock.u_cell/X]

# Asynchronous event clocks
# The analog sequence orders these events; figures are from the compensation
# bench over the corners, with timers of 0.6 to 1.7 us.

# The end of one side's ramp starts the other side's, whose comparator falls
# one fall delay (at least 0.14 us) later, so a c1 edge and a c2 edge are at
# least that far apart. The end of one side's compensation and the end of the
# other side's ramp, the rising edges at which late1 and late2 sample held1
# and held2, stay 37 % of a half period (about 4 us) apart. Near an overrun
# those two race, and late1 and late2 alone sample that race.
set_clock_groups -asynchronous -name c1_c2 -group c1 -group c2

# done1 rises one timer length (at least 0.6 us) after the fall of c1 that
# starts it, and c1 rises again only at the end of the discharge that done1
# starts, several timer lengths later. c2 and done2 alike.
set_clock_groups -asynchronous -name c1_done1 -group c1 -group done1
set_clock_groups -asynchronous -name c2_done2 -group c2 -group done2

# A timer of one side runs while the other side ramps. Its done rises at least
# one timer length, less the 0.16 us spread of the comparator fall delays
# (about 0.44 us), after the fall of the ramping side's comparator, and at
# least a quarter of a half period before that comparator rises.
set_clock_groups -asynchronous -name c1_done2 -group c1 -group done2
set_clock_groups -asynchronous -name c2_done1 -group c2 -group done1

# The two timers never run together. In the clear each starts at the other's
# done, so their rising edges are at least 0.6 us apart, and a half period
# apart in operation.
set_clock_groups -asynchronous -name done1_done2 -group done1 -group done2

# Asynchronous search
# The search samples clk_out through its own two flip-flops (sync), the count
# and the search pass beat and no_ref through two flip-flops each, and the
# phase control takes only restart_n from the search, which changes only
# after 4096 reference cycles without an oscillator period.
set_clock_groups -asynchronous -name search \
  -group {ref_clk ref_gated} -group {c1 c2 done1 done2 osc}

# clk_out clocks only the missing-reference count, which reads no phase
# flip-flop.
set_clock_groups -asynchronous -name count \
  -group osc -group {c1 c2 done1 done2}

# rst_n rises once. The clock gate holds the search's clock until the next low
# phase of ref_clk (477 ns), and no phase flip-flop can change before the
# clear's first done, at least 0.6 us after release.
set_clock_groups -asynchronous -name strap \
  -group rst_n -group {c1 c2 done1 done2 osc ref_clk ref_gated}

# Ports
# Inputs come from kit receivers and outputs drive kit buffers a short wire
# away, so each budget is one cell delay: buf_1 into 7 fF takes 0.45 ns at
# ss, 1.4 V, -40 C and 0.10 ns at ff, 1.95 V, 100 C.
set cell_max 0.45
set cell_min 0.10
set phase_outputs [get_ports {chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2 clk_out}]
set search_outputs [get_ports {cal_done cal_err trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {c1 c2 ref_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports {done1 done2 rst_n trim_load trim_in[*]}]
set_load 0.007 [all_outputs]

set_input_delay -clock rst_n -max $cell_max [get_ports {trim_load trim_in[*]}]
set_input_delay -clock rst_n -min $cell_min [get_ports {trim_load trim_in[*]}]

foreach clock {c1 c2 done1 done2 rst_n} {
  set_output_delay -clock $clock -max $cell_max -add_delay $phase_outputs
  set_output_delay -clock $clock -min 0 -add_delay $phase_outputs
}
foreach clock {ref_gated osc rst_n} {
  set_output_delay -clock $clock -max $cell_max -add_delay $search_outputs
  set_output_delay -clock $clock -min 0 -add_delay $search_outputs
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
