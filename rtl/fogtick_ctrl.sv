// Control logic of the Fogtick wake-up timer. The phase control runs on
// comparator and timer events only and alternates the two ramps, compensating
// each side while the other one ramps. The search trims the resistor against
// ref_clk once after reset, unless trim_load asks for the stored code.
module fogtick_ctrl (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       trim_load,
  input  logic [6:0] trim_in,
  input  logic       c1,
  input  logic       c2,
  input  logic       done1,
  input  logic       done2,
  output logic       chg1,
  output logic       chg2,
  output logic       rst1,
  output logic       rst2,
  output logic       clr1,
  output logic       clr2,
  output logic       pre1,
  output logic       pre2,
  output logic       dis1,
  output logic       dis2,
  output logic       sel1,
  output logic       sel2,
  output logic       ext1,
  output logic       ext2,
  output logic       clk_out,
  output logic       cal_done,
  output logic       cal_err,
  output logic [6:0] trim
);

  logic restart_n;

  fogtick_ctrl_phase u_phase (
    .rst_n(rst_n), .restart_n(restart_n),
    .c1(c1), .c2(c2), .done1(done1), .done2(done2),
    .chg1(chg1), .chg2(chg2), .rst1(rst1), .rst2(rst2),
    .clr1(clr1), .clr2(clr2), .pre1(pre1), .pre2(pre2),
    .dis1(dis1), .dis2(dis2), .sel1(sel1), .sel2(sel2),
    .ext1(ext1), .ext2(ext2), .clk_out(clk_out)
  );

  fogtick_ctrl_search u_search (
    .rst_n(rst_n), .ref_clk(ref_clk), .trim_load(trim_load), .trim_in(trim_in),
    .osc(clk_out), .restart_n(restart_n),
    .cal_done(cal_done), .cal_err(cal_err), .trim(trim)
  );

endmodule
