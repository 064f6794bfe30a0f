* fogtick_ctrl as sky130_fd_sc_hd cells on transistors, from the synthesised netlist
* Every bench that includes this view gets the step control that the cells need.
* Gear integration, because the trapezoidal rule made the timer outputs ring
* from step to step (done2 alternated between 1.75 and 1.85 V at a 5 ns step).
* trtol = 1 and chgtol = 1e-17 make the truncation-error control follow the kit
* cells' nodes, which hold a few fC. At the default tolerances ngspice stepped
* across cell edges in one step of 0.6 to 4 ns and flipped flip-flops that no
* clock had reached, or missed a clock edge, at times that moved with the
* largest step (doc/design_notes.md).
.options method=gear trtol=1 chgtol=1e-17
.include $ROOT/build/fogtick_ctrl_cells.spice
xctrl vdd 0 rst_n ref_clk trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6
+ c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2
+ clk_out cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 trim6 fogtick_ctrl_cells
