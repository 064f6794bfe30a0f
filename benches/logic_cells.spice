* fogtick_ctrl as sky130_fd_sc_hd cells on transistors, from the synthesised netlist
.include $ROOT/build/fogtick_ctrl_cells.spice
xctrl vdd 0 rst_n ref_clk trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6
+ c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2
+ clk_out cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 trim6 fogtick_ctrl_cells
