* fogtick_ctrl as sky130_fd_sc_hd cells on transistors, from the synthesised netlist
* Every bench that includes this view gets the step control that the cells need.
* Gear integration, because the trapezoidal rule made the timer outputs ring
* from step to step (done2 alternated between 1.75 and 1.85 V at a 5 ns step).
* trtol = 2 and chgtol = 1e-16 make the truncation-error control follow the kit
* cells' nodes, which hold a few fC. At the default tolerances (7, 1e-14)
* ngspice stepped across cell edges in one step of 0.6 to 4 ns and flipped
* flip-flops that no clock had reached, or missed a clock edge, at times that
* moved with the largest step (doc/design_notes.md). Against a debug run of the
* supply bench at the tighter trtol = 1 and chgtol = 1e-17 (the settings that
* benches/review/supply_tight.sp keeps), these settings gave the same clock
* edges within 14 ns and the same current per period within 0.1 % in half the
* time steps. They are not robust to the step, though: at a 20 ns
* largest step they put the first clock edge 8.3 us early (supply_steps), so
* the supply bench keeps its 200 ns step.
.options method=gear trtol=2 chgtol=1e-16
* KLU instead of the default Sparse 1.3: the cells bring some 37 000 equations,
* and a 10 us probe of the supply bench at tt ran 2.6 times faster with KLU and
* put the first done1, done2 and pre2 edges within 0.06 ns of Sparse's.
.options klu
.include $ROOT/build/fogtick_ctrl_cells.spice
xctrl vdd 0 rst_n ref_clk trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6
+ c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2
+ clk_out cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 trim6 fogtick_ctrl_cells
