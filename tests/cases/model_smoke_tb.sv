`timescale 1ns / 1fs

module model_smoke_tb;

  logic       rst_n = 1'b1;
  logic       ref_clk = 1'b0;
  logic       trim_load = 1'b1;
  logic [6:0] trim_in;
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

  string params;
  int    code;
  real   edges[$];
  int    edge_count = 0;
  real   measured, expected, condition;

  always @(posedge clk_out) begin
    edges.push_back($realtime);
    edge_count++;
  end

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("code=%d", code)) code = 47;
    trim_in = code[6:0];
    u_osc.load(params);
    if ($value$plusargs("temp=%f", condition)) u_osc.temp_c = condition;
    if ($value$plusargs("vdd=%f", condition)) u_osc.vdd_v = condition;
    #1 rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    // settle, then eight periods
    wait (edge_count == 12);
    measured = (edges[11] - edges[3]) / 8.0 * 1e-9;
    expected = u_osc.period();
    $display("code = %0d", trim);
    $display("period_clk_us = %.6f", measured * 1e6);
    $display("period_model_us = %.6f", expected * 1e6);
    $display("share_pct = %.3f", 100.0 * u_osc.compensation_share());
    $display("error_pct = %.5f", 100.0 * (measured - expected) / expected);
    $finish;
  end

  initial begin
    #5ms;
    $display("timeout, %0d clock edges", edges.size());
    $fatal(1, "clk_out did not run");
  end

endmodule
