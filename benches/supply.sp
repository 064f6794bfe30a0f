Supply: free-running at code 54, search gated, logic as kit cells on transistors
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cells.spice

.control
set num_threads=1
save clk_out half vvdd#branch
tran 50n 400u 0 200n
let vh = v(half)[0]
meas tran edge_a when v(clk_out)=$&vh rise=1 td=150u
meas tran edge_b when v(clk_out)=$&vh rise=5 td=150u
meas tran idd_avg avg vvdd#branch from=$&edge_a to=$&edge_b
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
