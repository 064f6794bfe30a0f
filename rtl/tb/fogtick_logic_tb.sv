// Logic testbench: fogtick_ctrl around the real-number model of the analog core, one case per run
`timescale 1ns / 1fs

module fogtick_logic_tb;

  localparam real REF_HALF   = 1.0e9 / 1048576.0 / 2.0;
  localparam real TARGET_NS  = 512.0 / 16.0 * 2.0 * REF_HALF;
  // Indices in the model's parameter table
  localparam int  P_C_RAMP   = 2;
  localparam int  P_TIMER    = 30;

  logic       rst_n = 1'b1;
  logic       ref_clk = 1'b0;
  logic       trim_load = 1'b0;
  logic [6:0] trim_in = 7'd0;
  logic       lp = 1'b0;
  logic       c1, c2, done1, done2;
  logic       chg1, chg2, rst1, rst2, clr1, clr2, pre1, pre2, dis1, dis2, sel1, sel2, ext1, ext2;
  logic       clk_out, cal_done, cal_err;
  logic [6:0] trim;

  fogtick_ctrl dut (
    .rst_n, .ref_clk, .trim_load, .trim_in, .c1, .c2, .done1, .done2,
    .chg1, .chg2, .rst1, .rst2, .clr1, .clr2, .pre1, .pre2, .dis1, .dis2, .sel1, .sel2,
    .ext1, .ext2, .clk_out, .cal_done, .cal_err, .trim
  );

  fogtick_osc osc (
    .lp, .trim, .chg1, .chg2, .rst1, .rst2, .clr1, .clr2, .pre1, .pre2, .dis1, .dis2,
    .sel1, .sel2, .ext1, .ext2, .c1, .c2, .done1, .done2
  );

  // Checks
  int    checks = 0, failures = 0;
  string name, params, case_name;
  int    target;
  real   fraction;

  task automatic check(input string what, input bit ok);
    checks++;
    if (ok) begin
      $display("check pass %s: %s", name, what);
    end else begin
      failures++;
      $display("check FAIL %s: %s at %0.1f us (trim %0d, cal_done %b, cal_err %b)", name, what,
               $realtime / 1000.0, trim, cal_done, cal_err);
    end
  endtask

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

  // Clock and switch monitors
  real last_rise = 0.0, period = 0.0, high_time = 0.0;
  int  rises = 0, restarts = 0, conflicts = 0;

  always @(posedge clk_out) begin
    period = $realtime - last_rise;
    last_rise = $realtime;
    rises++;
  end

  always @(negedge clk_out) high_time = $realtime - last_rise;

  always @(posedge clr1) if (rst_n) restarts++;

  // Zero-delay logic can hold two outputs together for no time at all, so the
  // rules are sampled once per nanosecond.
  always #1.0
    if ((chg1 && chg2) || (chg1 && rst1) || (chg2 && rst2) || sel1 !== chg1 || sel2 !== chg2 ||
        (pre1 && dis1) || (pre2 && dis2) || clr1 !== clr2)
      conflicts++;

  // Model parameters
  function automatic real model_period_ns(input logic [6:0] code);
    return osc.period_at(code) * 1.0e9;
  endfunction

  // The code whose period is nearest the reference's 512 counts
  function automatic int best_code();
    real error, best;
    int  code;
    best = 1.0e9;
    code = 0;
    for (int k = 0; k < 128; k++) begin
      error = model_period_ns(7'(k)) / TARGET_NS - 1.0;
      if (error < 0.0) error = -error;
      if (error < best) begin
        best = error;
        code = k;
      end
    end
    return code;
  endfunction

  // Scale the ramp capacitance until 512 counts fall at the given code plus
  // a fraction of the step to the next code, interpolated in period
  task automatic aim_at(input int code, input real part);
    real aimed;
    for (int k = 0; k < 6; k++) begin
      aimed = model_period_ns(7'(code));
      if (part > 0.0) aimed += part * (model_period_ns(7'(code + 1)) - aimed);
      osc.value_plain[P_C_RAMP] *= TARGET_NS / aimed;
      -> osc.reload;
    end
  endtask

  // Scale the timer length at every temperature and supply point
  task automatic scale_timer(input real factor);
    for (int k = 0; k < 3; k++) begin
      osc.value_temp[P_TIMER][k] *= factor;
      osc.value_vdd[P_TIMER][k] *= factor;
    end
    -> osc.reload;
  endtask

  // Case steps
  real release_time = 0.0;

  task automatic reset_and_release(input logic load, input logic [6:0] code_in);
    rst_n = 1'b0;
    trim_load = load;
    trim_in = code_in;
    #2000;
    check("reset state", clr1 && clr2 && rst1 && rst2 && !chg1 && !chg2 && !pre1 && !pre2 &&
          !dis1 && !dis2 && !ext1 && !ext2 && !clk_out && !cal_done);
    restarts = 0;
    conflicts = 0;
    release_time = $realtime;
    rst_n = 1'b1;
  endtask

  task automatic wait_err(input real limit_us);
    real start;
    start = $realtime;
    while (!cal_err && $realtime - start < limit_us * 1000.0) #1000;
  endtask

  task automatic wait_done(input real limit_us);
    real start;
    start = $realtime;
    while (!cal_done && $realtime - start < limit_us * 1000.0) #1000;
  endtask

  // Period and duty of clk_out over eight periods, against the model at the code in use
  task automatic check_clock(input string what);
    int  first;
    real start, expected, duty;
    first = rises;
    start = $realtime;
    while (rises < first + 8 && $realtime - start < 2.0e6) #1000;
    expected = osc.period() * 1.0e9;
    duty = high_time / period;
    $display("%s %s: period %0.3f us, model %0.3f us, duty %0.2f %%", name, what, period / 1000.0,
             expected / 1000.0, 100.0 * duty);
    check({what, " clock runs"}, rises >= first + 8);
    check({what, " period"}, period > 0.999 * expected && period < 1.001 * expected);
    check({what, " duty"}, duty > 0.48 && duty < 0.52);
  endtask

  // A target case expects its code exactly. Elsewhere the code nearest in
  // period may lose to a neighbour by the one-count quantisation of the
  // measurement, so the chosen code may be 0.2 % further off than the best.
  function automatic real error_pct(input int code);
    return 100.0 * (TARGET_NS / model_period_ns(7'(code)) - 1.0);
  endfunction

  task automatic check_calibrated(input int expected);
    real error, best;
    error = error_pct(trim);
    best = error_pct(expected);
    $display("%s: trim %0d (expected %0d), cal_done %b after %0.1f us, cal_err %b, error %0.3f %%",
             name, trim, expected, cal_done, ($realtime - release_time) / 1000.0, cal_err, error);
    check("cal_done", cal_done);
    check("cal_err low", !cal_err);
    if (target >= 0)
      check("code", int'(trim) == expected);
    else
      check("code", (error < 0.0 ? -error : error) <= (best < 0.0 ? -best : best) + 0.2);
    check("frequency within 1 %", error > -1.0 && error < 1.0);
  endtask

  task automatic check_rules(input int allowed_restarts);
    check("no output conflict", conflicts == 0);
    check("restarts", restarts <= allowed_restarts);
  endtask

  // Search from reset release to cal_done
  task automatic calibrate(input int expected);
    reset_and_release(1'b0, 7'd0);
    #10000 ref_run = 1'b1;
    wait_done(6000.0);
    check_calibrated(expected);
    check_clock("calibrated");
    check_rules(0);
  endtask

  // Cases
  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=");
    if (!$value$plusargs("target=%d", target)) target = -1;
    if (!$value$plusargs("fraction=%f", fraction)) fraction = 0.0;
    osc.load(params);
    osc.temp_c = osc.value_plain[0];
    osc.vdd_v = osc.value_plain[1];
    -> osc.reload;
    if (fraction > 0.0) name = $sformatf("%s %0.2f", case_name, target + fraction);
    else if (target >= 0) name = $sformatf("%s %0d", case_name, target);
    else name = case_name;
    $display("case %s with %s", name, params);

    // rst_n starts high for 1 ns, so that the RTL sees its falling edge
    #1;

    if (case_name == "target") begin
      aim_at(target, 0.0);
      calibrate(target);

    // Between two codes the search must keep the nearer one. Its last
    // measurement is the upper neighbour when the last bit came out fast and
    // the code below when it came out slow, so 21.8 takes the first path and
    // 20.2 the second.
    end else if (case_name == "between") begin
      aim_at(target, fraction);
      calibrate(fraction < 0.5 ? target : target + 1);
    end else if (case_name == "corner") begin
      calibrate(best_code());
    end else if (case_name == "ref_late") begin
      int expected;
      expected = best_code();
      reset_and_release(1'b0, 7'd0);
      wait_err(3000.0);
      $display("%s: cal_err at %0.1f us", name, ($realtime - release_time) / 1000.0);
      check("cal_err without reference", cal_err && !cal_done);
      check("cal_err after 64 periods",
            $realtime - release_time > 64.0 * osc.period() * 1.0e9 &&
            $realtime - release_time < 66.0 * osc.period() * 1.0e9 + 100000.0);
      #1000000;
      check("cal_err held", cal_err);
      ref_run = 1'b1;
      wait_done(6000.0);
      check_calibrated(expected);
      check_rules(0);
    end else if (case_name == "ref_absent") begin
      reset_and_release(1'b0, 7'd0);
      #10000000;
      check("cal_err", cal_err && !cal_done);
      check("start code", trim == 7'd64);
      check_clock("absent");
      check_rules(0);
    end else if (case_name == "ref_single_edge") begin
      int expected;
      logic wrong;
      expected = best_code();
      reset_and_release(1'b0, 7'd0);
      #10000 single_ref_edge();
      wrong = 1'b0;
      for (int us = 0; us < 5000; us++) begin
        #1000;
        if (cal_done) wrong = 1'b1;
      end
      check("no cal_done after a single edge", !wrong);
      check("cal_err after a single edge", cal_err);
      ref_run = 1'b1;
      wait_done(7000.0);
      check_calibrated(expected);
    end else if (case_name == "ref_stop_restore") begin
      int expected;
      logic done_while_stopped, restarted;
      real stop_time;
      expected = best_code();
      reset_and_release(1'b0, 7'd0);
      #10000 ref_run = 1'b1;
      wait (dut.u_search.bit_index == 3'd3);
      ref_run = 1'b0;
      stop_time = $realtime;
      $display("%s: reference stopped at %0.1f us, trim %0d", name,
               (stop_time - release_time) / 1000.0, trim);
      wait_err(4000.0);
      $display("%s: cal_err after %0.1f us", name, ($realtime - stop_time) / 1000.0);
      check("cal_err after the reference stops", cal_err);
      check("cal_err 64 periods after the last beat",
            $realtime - stop_time > 61.0 * osc.period() * 1.0e9 &&
            $realtime - stop_time < 68.0 * osc.period() * 1.0e9);
      done_while_stopped = 1'b0;
      for (int us = 0; us < 2000; us++) begin
        #1000;
        if (cal_done) done_while_stopped = 1'b1;
      end
      check("no cal_done while stopped", !done_while_stopped);
      ref_run = 1'b1;
      restarted = 1'b0;
      while (!cal_done && $realtime - stop_time < 12.0e6) begin
        #1000;
        if (dut.u_search.bit_index == 3'd6 && trim == 7'd64) restarted = 1'b1;
      end
      check("search restarted from the MSB", restarted);
      check_calibrated(expected);
      check_rules(0);
    end else if (case_name == "ref_lost_after_done") begin
      logic [6:0] code;
      logic held;
      calibrate(best_code());
      ref_run = 1'b0;
      code = trim;
      held = 1'b1;
      for (int us = 0; us < 5000; us++) begin
        #1000;
        if (trim !== code || !cal_done || cal_err) held = 1'b0;
      end
      check("code and flags held without the reference", held);
      check_clock("after the reference");
    end else if (case_name == "trim_load") begin
      logic held;
      reset_and_release(1'b1, 7'd37);
      #20000 ref_run = 1'b1;
      held = 1'b1;
      for (int us = 0; us < 3000; us++) begin
        #1000;
        if (trim !== 7'd37 || !cal_done || cal_err) held = 1'b0;
      end
      ref_run = 1'b0;
      for (int us = 0; us < 3000; us++) begin
        #1000;
        if (trim !== 7'd37 || !cal_done || cal_err) held = 1'b0;
      end
      check("stored code held with and without the reference", held);
      check_clock("stored code");
      check_rules(0);
    end else if (case_name == "stall") begin
      int expected;
      expected = best_code();
      reset_and_release(1'b0, 7'd0);
      #10000 ref_run = 1'b1;
      #1000000 force c1 = 1'b0;
      #5000000;
      check("cal_err while stalled", cal_err);
      check("phase control restarted", restarts >= 1);
      release c1;
      wait_done(9000.0);
      check_calibrated(expected);
    end else if (case_name == "reset_during_search") begin
      int expected;
      expected = best_code();
      reset_and_release(1'b0, 7'd0);
      #10000 ref_run = 1'b1;
      #2000000;
      calibrate(expected);
    end else if (case_name == "lp_change") begin
      reset_and_release(1'b1, 7'(best_code()));
      #1000000;
      check_clock("lp low");
      lp = 1'b1;
      #500000;
      check_clock("lp high");
      lp = 1'b0;
      #500000;
      check_clock("lp low again");
      check_rules(0);

    // A hold node pushed far above V_thr at the end of side 1's ramp keeps
    // comparator 1 low, so its precharge never sees a fall and side 1 is
    // late at the end of side 2's ramp. The restart must clear it once.
    end else if (case_name == "hold_above") begin
      reset_and_release(1'b1, 7'(best_code()));
      #1000000;
      @(negedge chg1);
      osc.update();
      osc.hold_v[0] = 1.5;
      osc.update();
      #200000;
      check("one restart", restarts == 1);
      check_clock("after the restart");
      check("no output conflict", conflicts == 0);

    // Both comparators low when their first compensation after reset
    // begins: side 2 is held low through the clear and its hold put 0.1 V
    // above V_thr as the clear ends, side 1's 1 us later. Each side must
    // skip precharge and timer and discharge at once, down to the crossing.
    end else if (case_name == "low_at_begin") begin
      int pre_rises, ext_rises;
      real threshold;
      force c2 = 1'b0;
      reset_and_release(1'b1, 7'(best_code()));
      wait (!clr1);
      threshold = osc.v_thr;
      osc.update();
      osc.hold_v[1] = threshold + 0.1;
      osc.update();
      release c2;
      #1;
      check("side 2 discharges at once", dis2 && !pre2 && !ext2);
      #1000;
      osc.update();
      osc.hold_v[0] = threshold + 0.1;
      osc.update();
      pre_rises = 0;
      ext_rises = 0;
      fork
        begin
          wait (!dis2);
          #1;
          check("side 2 held near V_thr", osc.hold_v[1] > threshold - 0.02 &&
                osc.hold_v[1] < threshold);
          check("side 1 discharges at once", dis1 && !pre1 && !ext1);
          wait (!dis1);
          #1;
          check("side 1 held near V_thr", osc.hold_v[0] > threshold - 0.02 &&
                osc.hold_v[0] < threshold);
        end
        begin
          while (clk_out === 1'b0 && rises == 0) begin
            @(posedge pre1 or posedge pre2 or posedge ext1 or posedge ext2 or posedge clk_out);
            if (rises == 0 && (pre1 || pre2)) pre_rises++;
            if (rises == 0 && (ext1 || ext2)) ext_rises++;
          end
        end
      join
      check("no precharge or timer before the first ramp", pre_rises == 0 && ext_rises == 0);
      check_clock("after the skips");
      check_rules(0);

    // Compensation at the overrun boundary. Side k's compensation starts
    // when the other side's ramp begins and its comparator falls, so it
    // fits when t_fall_clock + t_comp is under the half period. t_comp
    // grows by five timer lengths (one for the timer, four for the
    // discharge of the precharge overshoot), so the timer is moved to put
    // the margin at +2 % or -2 % of the half period.
    end else if (case_name == "overrun_fits" || case_name == "overrun_misses") begin
      real half_s, comp, margin, timer_now, timer_new, direction;
      int  earlier;
      direction = case_name == "overrun_fits" ? 1.0 : -1.0;
      -> osc.reload;
      #1;
      half_s = osc.period_at(7'(best_code())) / 2.0;
      comp = osc.compensation_share_at(7'(best_code())) * half_s;
      osc.operating_point_at(7'(best_code()));
      margin = half_s - osc.t_fall_clock - comp;
      timer_now = osc.t_timer;
      timer_new = timer_now + (margin - direction * 0.02 * half_s) / 5.0;
      $display("%s: half period %0.3f us, compensation %0.3f us, fall %0.3f us, timer %0.3f to %0.3f us",
               name, half_s * 1e6, comp * 1e6, osc.t_fall_clock * 1e6, timer_now * 1e6,
               timer_new * 1e6);
      reset_and_release(1'b1, 7'(best_code()));
      #500000;
      check_clock("before");
      earlier = restarts;
      scale_timer(timer_new / timer_now);
      #1000000;
      $display("%s: %0d restarts with the timer at %0.3f us", name, restarts - earlier,
               osc.t_timer * 1e6);
      if (direction > 0.0) begin
        check("no restart when the compensation fits", restarts == earlier);
        check_clock("fitting");
      end else begin
        check("restart when the compensation misses", restarts > earlier);
        scale_timer(timer_now / timer_new);
        #500000;
        earlier = restarts;
        check_clock("recovered");
        check("no restart after recovery", restarts == earlier);
      end
      check("no output conflict", conflicts == 0);
    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("case finished");
    $finish(0);
  end

endmodule
