// Gate-level testbench: the RTL and the delayed netlist, each in a loop with its own oscillator model
`timescale 1ns / 1ps

module fogtick_gate_plant #(
  parameter string LOG = "events.log"
) (
  input  logic       rst_n,
  input  logic [6:0] trim,
  input  logic       chg1,
  input  logic       chg2,
  input  logic       rst1,
  input  logic       rst2,
  input  logic       clr1,
  input  logic       pre1,
  input  logic       pre2,
  input  logic       dis1,
  input  logic       dis2,
  input  logic       sel1,
  input  logic       sel2,
  input  logic       ext1,
  input  logic       ext2,
  input  logic       clk_out,
  output logic       c1,
  output logic       c2,
  output logic       done1,
  output logic       done2
);

  localparam real STEP       = 10.0;
  localparam real HALF_NOM   = 15260.0;
  localparam real V_THR      = 0.4;
  localparam real T_COMP     = 200.0;
  localparam real T_TIMER    = 1500.0;
  localparam real BIAS_DELAY = 5000.0;
  localparam real TARGET     = 54.0;

  real  ramp1 = 0.0, ramp2 = 0.0, hold1 = 0.0, hold2 = 0.0;
  real  timer1 = 0.0, timer2 = 0.0;
  real  release_time = 0.0;
  logic bias_up = 1'b0;
  logic raw1 = 1'b0, raw2 = 1'b0;
  logic stuck2 = 1'b0;
  logic late_kick = 1'b0, low_kick = 1'b0;
  int   periods = 0;
  int   log_file;
  logic logging = 1'b1;

  // Races: with race_arm1, c1 ends side 1's compensation race_offset ns after
  // c2 ends side 2's ramp; race_arm2 is the mirror case.
  logic race_arm1 = 1'b0, race_arm2 = 1'b0, race_hold1 = 1'b0, race_hold2 = 1'b0;
  real  race_offset = 0.0;
  int   races = 0, restarts = 0, conflicts = 0;
  real  last_rise = 0.0, period = 0.0;

  initial begin
    c1 = 1'b0;
    c2 = 1'b0;
    done1 = 1'b0;
    done2 = 1'b0;
    log_file = $fopen(LOG, "w");
  end

  always @(posedge rst_n) release_time = $realtime;

  always #(STEP) begin
    real slope, plus1, plus2;
    slope = V_THR / (HALF_NOM * (0.70 + 0.00551 * trim) / (0.70 + 0.00551 * TARGET));
    bias_up = rst_n && ($realtime - release_time >= BIAS_DELAY);

    if (rst1) ramp1 = 0.0; else if (chg1) ramp1 = ramp1 + slope * STEP;
    if (rst2) ramp2 = 0.0; else if (chg2) ramp2 = ramp2 + slope * STEP;

    // An armed race holds the discharge just above V_thr until the other ramp
    // ends. It is taken only before the comparator has seen the crossing,
    // because pulling a comparator down after its rise is no circuit's event.
    if (race_arm1 && dis1 && chg2 && !raw1) race_hold1 = 1'b1;
    if (race_arm2 && dis2 && chg1 && !raw2) race_hold2 = 1'b1;
    if (clr1) hold1 = 0.0;
    else if (pre1) hold1 = hold1 + 4.0 * slope * STEP;
    else if (dis1 && race_hold1) hold1 = (hold1 > 1.001 * V_THR) ? hold1 - slope * STEP : hold1;
    else if (dis1) hold1 = (hold1 > slope * STEP) ? hold1 - slope * STEP : 0.0;
    if (clr1) hold2 = 0.0;
    else if (pre2) hold2 = hold2 + 4.0 * slope * STEP;
    else if (dis2 && race_hold2) hold2 = (hold2 > 1.001 * V_THR) ? hold2 - slope * STEP : hold2;
    else if (dis2) hold2 = (hold2 > slope * STEP) ? hold2 - slope * STEP : 0.0;

    plus1 = sel1 ? ramp1 : V_THR;
    plus2 = sel2 ? ramp2 : V_THR;
    raw1 = bias_up && !race_hold1 && (plus1 > hold1);
    raw2 = bias_up && !stuck2 && !race_hold2 && (plus2 > hold2);

    if (!ext1) timer1 = 0.0; else if (bias_up) timer1 = timer1 + STEP;
    if (!ext2) timer2 = 0.0; else if (bias_up) timer2 = timer2 + STEP;
    done1 = ext1 && (timer1 >= T_TIMER);
    done2 = ext2 && (timer2 >= T_TIMER);
  end

  always @(raw1) c1 <= #(T_COMP) raw1;
  always @(raw2) c2 <= #(T_COMP) raw2;

  always @(posedge raw2)
    if (race_hold1 && chg2) begin
      race_arm1 = 1'b0;
      races++;
      #(T_COMP + race_offset) c1 = 1'b1;
      hold1 = 0.999 * V_THR;
      race_hold1 = 1'b0;
    end

  always @(posedge raw1)
    if (race_hold2 && chg1) begin
      race_arm2 = 1'b0;
      races++;
      #(T_COMP + race_offset) c2 = 1'b1;
      hold2 = 0.999 * V_THR;
      race_hold2 = 1'b0;
    end

  // Output rules
  // Cell delays let two outputs overlap for a few ns at a switch, so only a
  // conflict seen at two samples in a row counts.
  logic conflict = 1'b0, conflict_before = 1'b0;

  always #(STEP) begin
    conflict = (chg1 && chg2) || (chg1 && rst1) || (chg2 && rst2) || (sel1 != chg1) ||
               (sel2 != chg2) || (pre1 && dis1) || (pre2 && dis2);
    if (conflict && conflict_before) conflicts++;
    conflict_before = conflict;
  end

  always @(posedge clr1) if (rst_n) restarts++;
  always @(posedge clk_out) begin
    period = $realtime - last_rise;
    last_rise = $realtime;
  end

  // Late compensation: hold 1 pushed far above V_thr at the end of a side 1 ramp
  always @(negedge chg1)
    if (late_kick) begin
      hold1 = 1.5;
      late_kick = 1'b0;
    end

  // Comparators low when their first compensation after reset begins
  always @(negedge clr1)
    if (low_kick) begin
      hold2 = V_THR + 0.1;
      stuck2 = 1'b0;
      low_kick = 1'b0;
      #1000 hold1 = V_THR + 0.1;
    end

  // Events
  always @(posedge clk_out) periods++;
  always @(clk_out) if (logging) $fdisplay(log_file, "%0.3f clk_out %b", $realtime, clk_out);
  always @(chg1)    if (logging) $fdisplay(log_file, "%0.3f chg1 %b", $realtime, chg1);
  always @(chg2)    if (logging) $fdisplay(log_file, "%0.3f chg2 %b", $realtime, chg2);
  always @(dis1)    if (logging) $fdisplay(log_file, "%0.3f dis1 %b", $realtime, dis1);
  always @(dis2)    if (logging) $fdisplay(log_file, "%0.3f dis2 %b", $realtime, dis2);
  always @(pre1)    if (logging) $fdisplay(log_file, "%0.3f pre1 %b", $realtime, pre1);
  always @(pre2)    if (logging) $fdisplay(log_file, "%0.3f pre2 %b", $realtime, pre2);
  always @(ext1)    if (logging) $fdisplay(log_file, "%0.3f ext1 %b", $realtime, ext1);
  always @(ext2)    if (logging) $fdisplay(log_file, "%0.3f ext2 %b", $realtime, ext2);
  always @(clr1)    if (logging) $fdisplay(log_file, "%0.3f clr1 %b", $realtime, clr1);

endmodule

module fogtick_ctrl_gate_tb;

  logic       rst_n = 1'b1;
  logic       ref_clk = 1'b0;
  logic       trim_load = 1'b1;
  logic [6:0] trim_in = 7'd54;

  logic       rtl_c1, rtl_c2, rtl_done1, rtl_done2;
  logic       rtl_chg1, rtl_chg2, rtl_rst1, rtl_rst2, rtl_clr1, rtl_clr2, rtl_pre1, rtl_pre2;
  logic       rtl_dis1, rtl_dis2, rtl_sel1, rtl_sel2, rtl_ext1, rtl_ext2;
  logic       rtl_clk_out, rtl_cal_done, rtl_cal_err;
  logic [6:0] rtl_trim;

  logic       gate_c1, gate_c2, gate_done1, gate_done2;
  logic       gate_chg1, gate_chg2, gate_rst1, gate_rst2, gate_clr1, gate_clr2, gate_pre1, gate_pre2;
  logic       gate_dis1, gate_dis2, gate_sel1, gate_sel2, gate_ext1, gate_ext2;
  logic       gate_clk_out, gate_cal_done, gate_cal_err;
  logic [6:0] gate_trim;

  fogtick_ctrl u_rtl (
    .rst_n, .ref_clk, .trim_load, .trim_in,
    .c1(rtl_c1), .c2(rtl_c2), .done1(rtl_done1), .done2(rtl_done2),
    .chg1(rtl_chg1), .chg2(rtl_chg2), .rst1(rtl_rst1), .rst2(rtl_rst2),
    .clr1(rtl_clr1), .clr2(rtl_clr2), .pre1(rtl_pre1), .pre2(rtl_pre2),
    .dis1(rtl_dis1), .dis2(rtl_dis2), .sel1(rtl_sel1), .sel2(rtl_sel2),
    .ext1(rtl_ext1), .ext2(rtl_ext2), .clk_out(rtl_clk_out),
    .cal_done(rtl_cal_done), .cal_err(rtl_cal_err), .trim(rtl_trim)
  );

  fogtick_ctrl_gate u_gate (
    .rst_n, .ref_clk, .trim_load, .trim_in,
    .c1(gate_c1), .c2(gate_c2), .done1(gate_done1), .done2(gate_done2),
    .chg1(gate_chg1), .chg2(gate_chg2), .rst1(gate_rst1), .rst2(gate_rst2),
    .clr1(gate_clr1), .clr2(gate_clr2), .pre1(gate_pre1), .pre2(gate_pre2),
    .dis1(gate_dis1), .dis2(gate_dis2), .sel1(gate_sel1), .sel2(gate_sel2),
    .ext1(gate_ext1), .ext2(gate_ext2), .clk_out(gate_clk_out),
    .cal_done(gate_cal_done), .cal_err(gate_cal_err), .trim(gate_trim)
  );

  fogtick_gate_plant #(.LOG("rtl_events.log")) plant_rtl (
    .rst_n, .trim(rtl_trim), .chg1(rtl_chg1), .chg2(rtl_chg2), .rst1(rtl_rst1), .rst2(rtl_rst2),
    .clr1(rtl_clr1), .pre1(rtl_pre1), .pre2(rtl_pre2), .dis1(rtl_dis1), .dis2(rtl_dis2),
    .sel1(rtl_sel1), .sel2(rtl_sel2), .ext1(rtl_ext1), .ext2(rtl_ext2), .clk_out(rtl_clk_out),
    .c1(rtl_c1), .c2(rtl_c2), .done1(rtl_done1), .done2(rtl_done2)
  );

  fogtick_gate_plant #(.LOG("gate_events.log")) plant_gate (
    .rst_n, .trim(gate_trim), .chg1(gate_chg1), .chg2(gate_chg2), .rst1(gate_rst1), .rst2(gate_rst2),
    .clr1(gate_clr1), .pre1(gate_pre1), .pre2(gate_pre2), .dis1(gate_dis1), .dis2(gate_dis2),
    .sel1(gate_sel1), .sel2(gate_sel2), .ext1(gate_ext1), .ext2(gate_ext2), .clk_out(gate_clk_out),
    .c1(gate_c1), .c2(gate_c2), .done1(gate_done1), .done2(gate_done2)
  );

  // Reference
  localparam real REF_HALF = 1.0e9 / 1048576.0 / 2.0;
  logic ref_run = 1'b0;

  always begin
    wait (ref_run);
    #(REF_HALF) ref_clk = 1'b1;
    #(REF_HALF) ref_clk = 1'b0;
  end

  // One race per offset in ns, the racing compensation's edge against the
  // other side's ramp end, in both orders and for each side
  real race_offsets[] = '{-0.9, -0.5, -0.2, 0.0, 0.2, 0.5, 0.9};

  task automatic race_case(input int side, input real offset);
    real nominal_rtl, nominal_gate;
    int  restarts_rtl, restarts_gate;
    nominal_rtl = plant_rtl.period;
    nominal_gate = plant_gate.period;
    restarts_rtl = plant_rtl.restarts;
    restarts_gate = plant_gate.restarts;
    plant_rtl.race_offset = offset;
    plant_gate.race_offset = offset;
    plant_rtl.race_arm1 = side == 1;
    plant_gate.race_arm1 = side == 1;
    plant_rtl.race_arm2 = side == 2;
    plant_gate.race_arm2 = side == 2;
    #600000;
    $display("race side %0d %0.1f ns: %0d and %0d races, %0d and %0d restarts, period %0.1f and %0.1f ns",
             side, offset, plant_rtl.races, plant_gate.races, plant_rtl.restarts - restarts_rtl,
             plant_gate.restarts - restarts_gate, plant_rtl.period, plant_gate.period);
    if (plant_rtl.race_arm1 || plant_gate.race_arm1 || plant_rtl.race_arm2 || plant_gate.race_arm2)
      $display("MONITOR race side %0d %0.1f ns not reached", side, offset);
    if (plant_rtl.restarts - restarts_rtl > 1 || plant_gate.restarts - restarts_gate > 1)
      $display("MONITOR race side %0d %0.1f ns restarted more than once", side, offset);
    if ($realtime - plant_rtl.last_rise > 2.0 * nominal_rtl ||
        $realtime - plant_gate.last_rise > 2.0 * nominal_gate)
      $display("MONITOR race side %0d %0.1f ns stopped the clock", side, offset);
    if (plant_rtl.period < 0.999 * nominal_rtl || plant_rtl.period > 1.001 * nominal_rtl ||
        plant_gate.period < 0.999 * nominal_gate || plant_gate.period > 1.001 * nominal_gate)
      $display("MONITOR race side %0d %0.1f ns left the period at %0.1f and %0.1f ns", side, offset,
               plant_rtl.period, plant_gate.period);
    if (plant_rtl.conflicts > 0 || plant_gate.conflicts > 0)
      $display("MONITOR race side %0d %0.1f ns output conflicts %0d and %0d", side, offset, plant_rtl.conflicts,
               plant_gate.conflicts);
  endtask

  // A timer's done follows its ext, so ext carries the done pulse rule too.
  fogtick_gate_pulse_monitor #(.NAME("ext1")) pulse_ext1 (.net(gate_ext1));
  fogtick_gate_pulse_monitor #(.NAME("ext2")) pulse_ext2 (.net(gate_ext2));

  initial begin
    // Stored code
    // rst_n starts high for 1 ns, because the RTL flip-flops act on its falling edge.
    #1 rst_n = 1'b0;
    #1999 rst_n = 1'b1;
    #1000000;

    // Late compensation of side 1
    plant_rtl.late_kick = 1'b1;
    plant_gate.late_kick = 1'b1;
    #1000000;

    // Comparator 2 low when the first compensation after reset begins
    rst_n = 1'b0;
    plant_rtl.stuck2 = 1'b1;
    plant_gate.stuck2 = 1'b1;
    plant_rtl.low_kick = 1'b1;
    plant_gate.low_kick = 1'b1;
    #2000 rst_n = 1'b1;
    #1000000;

    // Search against the reference
    rst_n = 1'b0;
    trim_load = 1'b0;
    #2000 rst_n = 1'b1;
    #10000 ref_run = 1'b1;
    #6000000;
    $display("search: trim %0d and %0d, cal_done %b and %b", rtl_trim, gate_trim, rtl_cal_done,
             gate_cal_done);
    if (rtl_trim != gate_trim || !rtl_cal_done || !gate_cal_done)
      $display("MONITOR search ended apart");

    // Oscillator stopped during the search, so the search restarts the phase control
    rst_n = 1'b0;
    ref_run = 1'b0;
    #2000 rst_n = 1'b1;
    #10000 ref_run = 1'b1;
    #1000000;
    plant_rtl.stuck2 = 1'b1;
    plant_gate.stuck2 = 1'b1;
    #5000000;
    plant_rtl.stuck2 = 1'b0;
    plant_gate.stuck2 = 1'b0;
    #9000000;
    $display("stall: trim %0d and %0d, cal_done %b and %b, cal_err %b and %b", rtl_trim, gate_trim,
             rtl_cal_done, gate_cal_done, rtl_cal_err, gate_cal_err);
    if (rtl_trim != gate_trim || !rtl_cal_done || !gate_cal_done)
      $display("MONITOR stall ended apart");

    $display("periods_rtl = %0d", plant_rtl.periods);
    $display("periods_gate = %0d", plant_gate.periods);

    // Race cases
    // The two views may resolve a race differently, so their events are no
    // longer compared. Each must keep its outputs legal and its clock going.
    plant_rtl.logging = 1'b0;
    plant_gate.logging = 1'b0;
    $display("race cases");
    rst_n = 1'b0;
    trim_load = 1'b1;
    ref_run = 1'b0;
    #2000 rst_n = 1'b1;
    #1000000;
    foreach (race_offsets[index]) race_case(1, race_offsets[index]);
    foreach (race_offsets[index]) race_case(2, race_offsets[index]);
    $display("gate testbench finished");
    $finish(0);
  end

endmodule
