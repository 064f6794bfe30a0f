Whole circuit at one fixed code with trim_load high, the logic through d_cosim
.include @HEADER@
.include @NETLIST@
.include @DIR@/kit_cells.spice
.param code = @CODE@ load = 1 ref_on = 0 lp_on = @LP@
.include @DIR@/pins.spice
.include @DIR@/logic_cosim.spice

.control
set num_threads=1
option temp = @TEMP@
save clk_out half chg1 chg2 dis1
tran 50n @TSTOP@ 0 200n
let vh = v(half)[0]
meas tran edge_1 when v(clk_out)=$&vh rise=1
meas tran edge_2 when v(clk_out)=$&vh rise=2
meas tran edge_3 when v(clk_out)=$&vh rise=3
meas tran edge_4 when v(clk_out)=$&vh rise=4
meas tran edge_5 when v(clk_out)=$&vh rise=5

* compensation of side 1 in the third period, as in the compensation bench
meas tran ramp_end when v(chg1)=$&vh fall=1 td=$&edge_3
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
.endc
.end
