* fogtick_ctrl as RTL through d_cosim, bridged at its own pins
abridge_in [ rst_n ref_clk trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6
+ c1 c2 done1 done2 ]
+ [ d_rst_n d_ref_clk d_trim_load d_trim_in0 d_trim_in1 d_trim_in2 d_trim_in3 d_trim_in4 d_trim_in5 d_trim_in6
+ d_c1 d_c2 d_done1 d_done2 ] pin_in
* d_cosim takes each vector most significant bit first
actrl [ d_done2 d_done1 d_c2 d_c1 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+ d_trim_load d_ref_clk d_rst_n ]
+ [ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_err d_cal_done d_clk_out
+ d_ext2 d_ext1 d_sel2 d_sel1 d_dis2 d_dis1 d_pre2 d_pre1 d_clr2 d_clr1 d_rst2 d_rst1 d_chg2 d_chg1 ] fogtick_ctrl
abridge_out [ d_chg1 d_chg2 d_rst1 d_rst2 d_clr1 d_clr2 d_pre1 d_pre2 d_dis1 d_dis2 d_sel1 d_sel2 d_ext1 d_ext2
+ d_clk_out d_cal_done d_cal_err d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 ]
+ [ chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2
+ clk_out cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 trim6 ] pin_out
.model fogtick_ctrl d_cosim simulation="$ROOT/build/fogtick_cosim.so"
.model pin_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd}
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

