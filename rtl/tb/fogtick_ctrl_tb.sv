// Self-checking testbench: fogtick_ctrl against a behavioural oscillator
`timescale 1ns / 1ps

module fogtick_ctrl_tb;

  // Oscillator model
  localparam real STEP       = 10.0;
  localparam real HALF_NOM   = 15260.0;
  localparam real V_THR      = 0.4;
  localparam real T_COMP     = 200.0;
  localparam real T_TIMER    = 1500.0;
  localparam real REF_HALF   = 1.0e9 / 1048576.0 / 2.0;
  localparam real BIAS_DELAY = 5000.0;

  logic       rst_n;
  logic       ref_clk = 1'b0;
  logic       trim_load = 1'b0;
  logic [6:0] trim_in = 7'd0;
  logic       c1 = 1'b0, c2 = 1'b0;
  logic       done1 = 1'b0, done2 = 1'b0;
  logic       chg1, chg2, rst1, rst2, clr1, clr2, pre1, pre2;
  logic       dis1, dis2, sel1, sel2, ext1, ext2;
  logic       clk_out, cal_done, cal_err;
  logic [6:0] trim;

  fogtick_ctrl dut (.*);

  real    target = 54.0;
  real    ramp1 = 0.0, ramp2 = 0.0, hold1 = 0.0, hold2 = 0.0;
  real    timer1 = 0.0, timer2 = 0.0;
  real    release_time = 0.0;
  logic   bias_up = 1'b0;
  logic   stuck1 = 1'b0, stuck2 = 1'b0;
  logic   raw1 = 1'b0, raw2 = 1'b0;
  int     conflicts = 0;
  int     failures = 0;
  int     passes = 0;

  function automatic real half_period(input logic [6:0] code);
    return HALF_NOM * (0.70 + 0.00551 * code) / (0.70 + 0.00551 * target);
  endfunction

  always #(STEP) begin
    real slope, plus1, plus2;
    slope = V_THR / half_period(trim);
    bias_up = rst_n && ($realtime - release_time >= BIAS_DELAY);

    if (rst1) ramp1 = 0.0; else if (chg1) ramp1 = ramp1 + slope * STEP;
    if (rst2) ramp2 = 0.0; else if (chg2) ramp2 = ramp2 + slope * STEP;

    if (clr1) hold1 = 0.0;
    else if (pre1) hold1 = hold1 + 4.0 * slope * STEP;
    else if (dis1) hold1 = (hold1 > slope * STEP) ? hold1 - slope * STEP : 0.0;
    if (clr2) hold2 = 0.0;
    else if (pre2) hold2 = hold2 + 4.0 * slope * STEP;
    else if (dis2) hold2 = (hold2 > slope * STEP) ? hold2 - slope * STEP : 0.0;

    plus1 = sel1 ? ramp1 : V_THR;
    plus2 = sel2 ? ramp2 : V_THR;
    raw1 = bias_up && !stuck1 && (plus1 > hold1);
    raw2 = bias_up && !stuck2 && (plus2 > hold2);

    // The timer sinks come from the bias, so a timer only runs once it is up.
    if (!ext1) timer1 = 0.0; else if (bias_up) timer1 = timer1 + STEP;
    if (!ext2) timer2 = 0.0; else if (bias_up) timer2 = timer2 + STEP;
    done1 = ext1 && (timer1 >= T_TIMER);
    done2 = ext2 && (timer2 >= T_TIMER);

    if ((chg1 && chg2) || (chg1 && rst1) || (chg2 && rst2) || (sel1 != chg1) || (sel2 != chg2) ||
        (pre1 && dis1) || (pre2 && dis2) || (clr1 != clr2))
      conflicts++;
  end

  // A timer starts only at a precharge, or during the clear
  always @(posedge ext1) if (!clr1 && !pre1) conflicts++;
  always @(posedge ext2) if (!clr2 && !pre2) conflicts++;

  // Comparator delay, transport
  always @(raw1) c1 <= #(T_COMP) raw1;
  always @(raw2) c2 <= #(T_COMP) raw2;

  // Reference
  logic ref_run = 1'b0;

  always begin
    wait (ref_run);
    #(REF_HALF) ref_clk = 1'b1;
    #(REF_HALF) ref_clk = 1'b0;
  end

  task automatic single_ref_edge();
    #(REF_HALF) ref_clk = 1'b1;
    #(REF_HALF) ref_clk = 1'b0;
  endtask

  // Monitors
  int  restarts = 0;
  int  err_rises = 0;
  int  clk_rises = 0;
  real last_clk_rise = 0.0, clk_period = 0.0;

  int  pre_rises1 = 0, pre_rises2 = 0, ext_rises1 = 0, ext_rises2 = 0;

  always @(posedge clr1) if (rst_n) restarts++;
  always @(posedge pre1) pre_rises1++;
  always @(posedge pre2) pre_rises2++;
  always @(posedge ext1) ext_rises1++;
  always @(posedge ext2) ext_rises2++;
  always @(posedge cal_err) err_rises++;
  always @(posedge clk_out) begin
    clk_period = $realtime - last_clk_rise;
    last_clk_rise = $realtime;
    clk_rises++;
  end

  // Checks
  task automatic check(input string name, input logic ok);
    if (ok) begin
      passes++;
    end else begin
      failures++;
      $display("FAIL %s at %0.1f us (trim %0d, cal_done %b, cal_err %b)",
               name, $realtime / 1000.0, trim, cal_done, cal_err);
    end
  endtask

  task automatic start(input real code_target, input logic load, input logic [6:0] code_in);
    ref_run = 1'b0;
    stuck1 = 1'b0;
    stuck2 = 1'b0;
    rst_n = 1'b0;
    target = code_target;
    trim_load = load;
    trim_in = code_in;
    #2000;
    check("reset state", clr1 && clr2 && rst1 && rst2 && !chg1 && !chg2 && !sel1 && !sel2 &&
          !pre1 && !pre2 && !dis1 && !dis2 && !ext1 && !ext2);
    ramp1 = 0.0; ramp2 = 0.0; hold1 = 0.0; hold2 = 0.0;
    restarts = 0;
    err_rises = 0;
    conflicts = 0;
    release_time = $realtime;
    rst_n = 1'b1;
  endtask

  task automatic wait_done(input real limit_us);
    int steps = 0;
    while (!cal_done && steps < int'(limit_us)) begin
      #1000;
      steps++;
    end
  endtask

  task automatic check_period(input string name);
    int first, us;
    real expected;
    first = clk_rises;
    for (us = 0; us < 400 && clk_rises < first + 4; us++) #1000;
    expected = 2.0 * half_period(trim);
    check({name, " period"}, clk_rises >= first + 4 &&
          clk_period > 0.998 * expected && clk_period < 1.002 * expected);
  endtask

  task automatic search_case(input real code_target, input real limit_us);
    string name;
    logic [6:0] expected;
    $sformat(name, "search %0d", int'(code_target));
    expected = 7'(int'(code_target));
    start(code_target, 1'b0, 7'd0);
    #10000 ref_run = 1'b1;
    wait_done(limit_us - 10.0);
    $display("%s: trim %0d, cal_done %b at %0.1f us, cal_err %b", name, trim, cal_done,
             ($realtime - release_time) / 1000.0, cal_err);
    check({name, " done in time"}, cal_done);
    check({name, " code"}, trim == expected || trim == expected + 7'd1);
    check({name, " no error"}, !cal_err);
    check_period(name);
    check({name, " no restart"}, restarts == 0);
    check({name, " no output conflict"}, conflicts == 0);
  endtask

  initial begin
    // Search
    search_case(54.0, 6000.0);
    search_case(68.0, 6000.0);
    search_case(15.0, 6000.0);
    search_case(115.0, 6000.0);

    // Stored code, no reference
    begin
      logic held;
      int ms;
      start(37.0, 1'b1, 7'd37);
      held = 1'b1;
      for (ms = 0; ms < 10000; ms++) begin
        #1000;
        if (trim != 7'd37 || !cal_done || cal_err) held = 1'b0;
      end
      check("trim_load code held", held);
      check("trim_load no error", err_rises == 0);
      check_period("trim_load");
      check("trim_load no restart", restarts == 0);
      check("trim_load no output conflict", conflicts == 0);
    end

    // Reference stopped after cal_done
    begin
      logic held;
      logic [6:0] code;
      int ms;
      start(54.0, 1'b0, 7'd0);
      #10000 ref_run = 1'b1;
      wait_done(6000.0);
      check("ref stop done", cal_done);
      #1000000 ref_run = 1'b0;
      code = trim;
      held = 1'b1;
      for (ms = 0; ms < 10000; ms++) begin
        #1000;
        if (trim != code || !cal_done || cal_err) held = 1'b0;
      end
      check("ref stop held", held);
      check("ref stop code", code == 7'd54 || code == 7'd55);
    end

    // Late reference
    begin
      int us;
      start(80.0, 1'b0, 7'd0);
      for (us = 0; us < 2000 && !cal_err; us++) #1000;
      $display("late ref: cal_err %b at %0.1f us", cal_err, ($realtime - release_time) / 1000.0);
      #(2000000.0 - ($realtime - release_time));
      check("late ref error", cal_err);
      ref_run = 1'b1;
      wait_done(6000.0);
      check("late ref done", cal_done);
      check("late ref code", trim == 7'd80 || trim == 7'd81);
      check("late ref error cleared", !cal_err);
    end

    // One reference edge, then 10 ms without
    begin
      logic wrong;
      int us;
      start(54.0, 1'b0, 7'd0);
      #10000 single_ref_edge();
      wrong = 1'b0;
      for (us = 0; us < 10000; us++) begin
        #1000;
        if (cal_done && !(trim == 7'd54 || trim == 7'd55)) wrong = 1'b1;
      end
      ref_run = 1'b1;
      for (us = 0; us < 7000 && !cal_done; us++) begin
        #1000;
      end
      if (cal_done && !(trim == 7'd54 || trim == 7'd55)) wrong = 1'b1;
      check("single edge no wrong code", !wrong);
      check("single edge done later", cal_done);
    end

    // Oscillator stopped during the search
    begin
      start(54.0, 1'b0, 7'd0);
      #10000 ref_run = 1'b1;
      #1000000 stuck1 = 1'b1;
      #5000000;
      check("stall error", cal_err);
      check("stall restart", restarts >= 1);
      stuck1 = 1'b0;
      wait_done(8000.0);
      check("stall recovered", cal_done && !cal_err);
      check("stall code", trim == 7'd54 || trim == 7'd55);
      $display("stall: %0d restarts, cal_done at %0.1f us", restarts,
               ($realtime - release_time) / 1000.0);
    end

    // Hold node above V_thr at a compensation start
    begin
      int steps;
      start(40.0, 1'b1, 7'd40);
      #1000000;
      for (steps = 0; steps < 10000 && !chg1; steps++) #10;
      for (steps = 0; steps < 10000 && chg1; steps++) #10;
      check("late compensation side 1 ramped", !chg1);
      hold1 = 1.5;
      #200000;
      check("late compensation restart", restarts == 1);
      check_period("late compensation");
    end

    // Comparator already low when a compensation begins
    // Side 2 compensates first after reset and side 1 second. Each hold node
    // is put 0.1 V above V_thr just before its side begins, so its comparator
    // is low at the begin. That side must skip precharge and timer and
    // discharge at once, down to the crossing.
    begin
      int steps;
      start(54.0, 1'b1, 7'd54);
      stuck2 = 1'b1;
      for (steps = 0; steps < 2000 && clr1; steps++) #10;
      check("low at begin side 2 clear ended", !clr1);
      hold2 = V_THR + 0.1;
      stuck2 = 1'b0;
      pre_rises1 = 0;
      pre_rises2 = 0;
      ext_rises1 = 0;
      ext_rises2 = 0;
      #20;
      check("low at begin side 2 discharge at once", dis2 && !pre2 && !ext2);
      #1000;
      hold1 = V_THR + 0.1;
      for (steps = 0; steps < 2000 && dis2; steps++) #10;
      check("low at begin side 2 held", !dis2 && pre_rises2 == 0 && ext_rises2 == 0);
      check("low at begin side 2 hold near V_thr", hold2 > 0.95 * V_THR && hold2 < V_THR);
      #20;
      check("low at begin side 1 discharge at once", dis1 && !pre1 && !ext1);
      for (steps = 0; steps < 2000 && dis1; steps++) #10;
      check("low at begin side 1 held", !dis1 && pre_rises1 == 0 && ext_rises1 == 0);
      check("low at begin side 1 hold near V_thr", hold1 > 0.95 * V_THR && hold1 < V_THR);
      #1000000;
      check_period("low at begin");
      check("low at begin no restart", restarts == 0);
      check("low at begin no output conflict", conflicts == 0);
    end

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish(0);
  end

endmodule
