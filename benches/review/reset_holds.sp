Reset: hold nodes left above V_thr or empty at reset release, first clock edge
* The supply is up before reset release in the first two runs, so the holds start where .ic puts them.
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.param hold_start = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice
.ic v(xcore.cn1) = {hold_start} v(xcore.cn2) = {hold_start}

.control
set num_threads=1
save clk_out half rst_n xcore.vthr
op
let full = 2 * v(half)
set vfull = "$&full"

* holds at vdd
alterparam hold_start = $vfull
reset
alter @vvdd[pwl] = [ 0 0 0.1u $vfull ]
alter @vrst[pwl] = [ 0 $vfull 1n $vfull 2n 0 60u 0 60.005u $vfull ]
tran 50n 260u 0 200n
let vh = v(half)[0]
meas tran release_a when v(rst_n)=$&vh rise=1
meas tran edge_a when v(clk_out)=$&vh rise=1
let first_edge_vdd_us = (edge_a - release_a) * 1e6
let above = v(xcore.vthr)[length(v(xcore.vthr)) - 1] + 0.02
set hold_above = "$&above"
echo "first_edge_vdd_us = $&first_edge_vdd_us"
echo "hold_above_v = $hold_above"
destroy all

* holds 20 mV above V_thr
alterparam hold_start = $hold_above
reset
alter @vvdd[pwl] = [ 0 0 0.1u $vfull ]
alter @vrst[pwl] = [ 0 $vfull 1n $vfull 2n 0 60u 0 60.005u $vfull ]
tran 50n 260u 0 200n
let vh = v(half)[0]
meas tran release_b when v(rst_n)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=1
let first_edge_above_us = (edge_b - release_b) * 1e6
echo "first_edge_above_us = $&first_edge_above_us"
destroy all

* empty holds, supply ramp, reset released at the end of the ramp
alterparam hold_start = 0
reset
tran 50n 260u 0 200n
let vh = v(half)[0]
meas tran release_c when v(rst_n)=$&vh rise=1
meas tran edge_c when v(clk_out)=$&vh rise=1
let first_edge_empty_us = (edge_c - release_c) * 1e6
echo "first_edge_empty_us = $&first_edge_empty_us"
.endc
.end
