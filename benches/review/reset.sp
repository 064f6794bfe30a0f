Reset: hold nodes left above V_thr or empty at reset release, first clock edge
* Supply is up before reset release here, so the holds start where .ic puts them.
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.param hold_start = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice
.ic v(xcore.cn1) = {hold_start} v(xcore.cn2) = {hold_start}

.control
set num_threads=1
save clk_out half rst_n xcore.vthr xcore.cn1 xcore.cn2
op
let vfull = 2 * v(half)

* holds at vdd
alterparam hold_start = $&vfull
reset
alter @vvdd[pwl] = [ 0 0 0.1u $&vfull ]
alter @vrst[pwl] = [ 0 0 60u 0 60.005u $&vfull ]
tran 50n 260u 0 200n
let vh = v(half)[0]
meas tran release_a when v(rst_n)=$&vh rise=1
meas tran edge_a when v(clk_out)=$&vh rise=1
let first_edge_vdd_us = (edge_a - release_a) * 1e6
let vthr_at_release = v(xcore.vthr)[length(v(xcore.vthr)) - 1]
echo "first_edge_vdd_us = $&first_edge_vdd_us"
echo "vthr_v = $&vthr_at_release"

* holds 20 mV above V_thr
let hold_above = vthr_at_release + 0.02
alterparam hold_start = $&hold_above
reset
alter @vvdd[pwl] = [ 0 0 0.1u $&vfull ]
alter @vrst[pwl] = [ 0 0 60u 0 60.005u $&vfull ]
tran 50n 260u 0 200n
meas tran release_b when v(rst_n)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=1
let first_edge_above_us = (edge_b - release_b) * 1e6
echo "first_edge_above_us = $&first_edge_above_us"

* empty holds with the supply ramp and reset released at its end
alterparam hold_start = 0
reset
tran 50n 260u 0 200n
meas tran release_c when v(rst_n)=$&vh rise=1
meas tran edge_c when v(clk_out)=$&vh rise=1
let first_edge_empty_us = (edge_c - release_c) * 1e6
echo "first_edge_empty_us = $&first_edge_empty_us"
.endc
.end
