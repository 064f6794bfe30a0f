Halfbias: fixed code 54, comparator bias at full and at half current
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half

* full bias
tran 50n 520u 0 200n
let vh = v(half)[0]
let lp_high = 2 * vh
set lp_level = "$&lp_high"
meas tran edge_first_full_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_full_s when v(clk_out)=$&vh rise=9 td=100u

* half bias, on a fresh start of the logic model
destroy all
reset
alter vlp dc = $lp_level
tran 50n 520u 0 200n
let vh = v(half)[0]
meas tran edge_first_half_s when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_last_half_s when v(clk_out)=$&vh rise=9 td=100u

echo "periods_full = 8"
echo "periods_half = 8"
.endc
.end
