Supply of the analog core alone: free-running at code 54, logic through d_cosim (draws nothing)
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half vvdd#branch
tran 50n 400u 0 200n
let vh = v(half)[0]
meas tran edge_a when v(clk_out)=$&vh rise=1 td=150u
meas tran edge_b when v(clk_out)=$&vh rise=5 td=150u
meas tran idd_avg avg vvdd#branch from=$&edge_a to=$&edge_b
let core_idd_ua = -idd_avg * 1e6
echo "core_idd_ua = $&core_idd_ua"
.endc
.end
