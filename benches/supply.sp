Supply: stored code 54, reference low, logic as kit cells on transistors
.param code = 54 load = 1 ref_on = 0 lp_on = 0 release = 5u
.include $ROOT/benches/pins_static.spice
.include $ROOT/benches/logic_cells.spice

.control
set num_threads=1
save clk_out half rst_n vvdd#branch

* The operating point must converge with rst_n low. A failed one would go on
* as a transient one and leave the flip-flops metastable, so it stops the run.
op
if length(v(rst_n)) = 0
  echo "error: operating point did not converge"
  quit 1
end
let rst_level = v(rst_n) / v(half)
if rst_level gt 0.1
  echo "error: rst_n not low in the operating point"
  quit 1
end

* The start sequence ends with side 1's first ramp, and the first rising clock
* edge comes about 43 us after release. Every one of the five periods from that
* edge drew the same current within 0.11 % in a 235 us debug run at trtol = 1
* and chgtol = 1e-17 (the settings of benches/review/supply_tight.sp), so the clock has settled
* there and four periods from it end near 176 us. The 200 ns largest step is
* the one that benches/review/supply_steps.sp compares with 20 ns.
tran 20n 180u 0 200n
let vh = v(half)[0]
meas tran edge_a when v(clk_out)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=5
meas tran idd_avg avg vvdd#branch from=$&edge_a to=$&edge_b
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
