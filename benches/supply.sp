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

tran 20n 235u 0 20n
let vh = v(half)[0]
meas tran edge_a when v(clk_out)=$&vh rise=1 td=100u
meas tran edge_b when v(clk_out)=$&vh rise=5 td=100u
meas tran idd_avg avg vvdd#branch from=$&edge_a to=$&edge_b
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
