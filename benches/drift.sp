Drift: fixed code 54, free-running at 0, 27 and 70 C in one run
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half

* 0 C
option temp = 0
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_t0_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_t0_s when v(clk_out)=$&vh rise=9 td=100u
destroy all
reset

* 27 C
option temp = 27
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_t27_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_t27_s when v(clk_out)=$&vh rise=9 td=100u
destroy all
reset

* 70 C
option temp = 70
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_t70_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_t70_s when v(clk_out)=$&vh rise=9 td=100u

echo "periods_t0 = 8"
echo "periods_t27 = 8"
echo "periods_t70 = 8"
.endc
.end
