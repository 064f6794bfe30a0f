// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module fogtick_cosim (
  input  logic [13:0] din,
  output logic [23:0] dout
);

  fogtick_ctrl u_ctrl (
    .rst_n(din[0]), .ref_clk(din[1]), .trim_load(din[2]), .trim_in(din[9:3]),
    .c1(din[10]), .c2(din[11]), .done1(din[12]), .done2(din[13]),
    .chg1(dout[0]), .chg2(dout[1]), .rst1(dout[2]), .rst2(dout[3]),
    .clr1(dout[4]), .clr2(dout[5]), .pre1(dout[6]), .pre2(dout[7]),
    .dis1(dout[8]), .dis2(dout[9]), .sel1(dout[10]), .sel2(dout[11]),
    .ext1(dout[12]), .ext2(dout[13]), .clk_out(dout[14]),
    .cal_done(dout[15]), .cal_err(dout[16]), .trim(dout[23:17])
  );

endmodule
