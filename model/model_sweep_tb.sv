`timescale 1ns / 1fs

// fogtick_ctrl around the model with trim_load high, one reset per code
module model_sweep_tb;

  logic       rst_n = 1'b1;
  logic       ref_clk = 1'b0;
  logic       trim_load = 1'b1;
  logic [6:0] trim_in = 7'd0;
  logic       lp = 1'b0;
  logic       c1, c2, done1, done2;
  logic       chg1, chg2, rst1, rst2, clr1, clr2, pre1, pre2, dis1, dis2, sel1, sel2, ext1, ext2;
  logic       clk_out, cal_done, cal_err;
  logic [6:0] trim;

  fogtick_ctrl u_ctrl (
    .rst_n(rst_n), .ref_clk(ref_clk), .trim_load(trim_load), .trim_in(trim_in),
    .c1(c1), .c2(c2), .done1(done1), .done2(done2),
    .chg1(chg1), .chg2(chg2), .rst1(rst1), .rst2(rst2), .clr1(clr1), .clr2(clr2),
    .pre1(pre1), .pre2(pre2), .dis1(dis1), .dis2(dis2), .sel1(sel1), .sel2(sel2),
    .ext1(ext1), .ext2(ext2), .clk_out(clk_out), .cal_done(cal_done), .cal_err(cal_err),
    .trim(trim)
  );

  fogtick_osc u_osc (
    .lp(lp), .trim(trim),
    .chg1(chg1), .chg2(chg2), .rst1(rst1), .rst2(rst2), .clr1(clr1), .clr2(clr2),
    .pre1(pre1), .pre2(pre2), .dis1(dis1), .dis2(dis2), .sel1(sel1), .sel2(sel2),
    .ext1(ext1), .ext2(ext2), .c1(c1), .c2(c2), .done1(done1), .done2(done2)
  );

  string params, codes;
  real   edge_time[12];
  int    edge_count;
  real   temp, vdd, started, measured;
  real   ramp_end, hold, other_end, share;
  int    code, position, lp_on;

  always @(posedge clk_out) begin
    if (edge_count < 12) edge_time[edge_count] = $realtime;
    edge_count++;
  end

  // a stopped clock ends the run
  always #1000 if (rst_n && edge_count < 12 && $realtime - started > 3.0e6)
    $fatal(1, "clk_out stopped at code %0d", code);

  // Compensation share of a settled half period, measured as on the
  // transistors: from side 1's ramp end (chg1 falling) to its hold (dis1
  // falling), over the time to side 2's ramp end (chg2 falling).
  task automatic measure_share();
    hold = -1.0;
    other_end = -1.0;
    fork
      begin
        @(negedge chg1) ramp_end = $realtime;
        fork
          @(negedge dis1) hold = $realtime;
          @(negedge chg2) other_end = $realtime;
        join
      end
      #(4.0 * measured * 1e9);
    join_any
    disable fork;
    if (hold < 0.0 || other_end < 0.0) $fatal(1, "no hold or ramp end of side 2 at code %0d", code);
    share = (hold - ramp_end) / (other_end - ramp_end);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "no +codes=");
    u_osc.load(params);
    if ($value$plusargs("temp=%f", temp)) u_osc.temp_c = temp;
    if ($value$plusargs("vdd=%f", vdd)) u_osc.vdd_v = vdd;
    if ($value$plusargs("lp=%d", lp_on)) lp = lp_on[0];

    position = 0;
    while (position < codes.len()) begin
      code = 0;
      while (position < codes.len() && codes[position] != ",") begin
        code = code * 10 + (codes[position] - "0");
        position++;
      end
      position++;

      // reset, then eight periods after four settling ones
      trim_in = code[6:0];
      rst_n = 1'b0;
      #1000 edge_count = 0;
      rst_n = 1'b1;
      started = $realtime;
      wait (edge_count >= 12);
      measured = (edge_time[11] - edge_time[3]) / 8.0 * 1e-9;
      measure_share();
      $display("code %0d period_clk %.9e period_model %.9e share %.6f share_formula %.6f", code,
               measured, u_osc.period(), share, u_osc.compensation_share());
    end
    $finish;
  end

endmodule
