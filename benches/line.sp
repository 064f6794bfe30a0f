Line: fixed code 54, free-running at 1.4, 1.6, 1.8 and 1.95 V
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half

* 1.4 V
alter @vvdd[pwl] = [ 0 0 10u 1.4 ]
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_v140_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_v140_s when v(clk_out)=$&vh rise=9 td=100u
destroy all
reset

* 1.6 V
alter @vvdd[pwl] = [ 0 0 10u 1.6 ]
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_v160_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_v160_s when v(clk_out)=$&vh rise=9 td=100u
destroy all
reset

* 1.8 V
alter @vvdd[pwl] = [ 0 0 10u 1.8 ]
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_v180_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_v180_s when v(clk_out)=$&vh rise=9 td=100u
destroy all
reset

* 1.95 V
alter @vvdd[pwl] = [ 0 0 10u 1.95 ]
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_v195_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_v195_s when v(clk_out)=$&vh rise=9 td=100u

echo "periods_v140 = 8"
echo "periods_v160 = 8"
echo "periods_v180 = 8"
echo "periods_v195 = 8"
.endc
.end
