Supply at tight step control: the supply bench at trtol 1 and chgtol 1e-17, five periods
* The reference for the step control of benches/logic_cells.spice: the same
* circuit and start as benches/supply.sp, with the truncation-error tolerances
* ten times tighter in charge and twice in trtol, run to 235 us so that five
* whole periods follow the first rising clock edge. It prints the current over
* the first four of them and over the last four, and the five edge times.
.param code = 54 load = 1 ref_on = 0 lp_on = 0 release = 5u
.include $ROOT/benches/pins_static.spice
.include $ROOT/benches/logic_cells.spice
* overrides the view's tolerances; a later .options line wins
.options trtol=1 chgtol=1e-17

.control
set num_threads=1
save clk_out half rst_n vvdd#branch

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

tran 20n 235u 0 200n
let vh = v(half)[0]
meas tran edge_1 when v(clk_out)=$&vh rise=1
meas tran edge_2 when v(clk_out)=$&vh rise=2
meas tran edge_5 when v(clk_out)=$&vh rise=5
meas tran edge_6 when v(clk_out)=$&vh rise=6
meas tran idd_first avg vvdd#branch from=$&edge_1 to=$&edge_5
meas tran idd_last avg vvdd#branch from=$&edge_2 to=$&edge_6
let tight_idd_ua = -idd_first * 1e6
let tight_idd_late_ua = -idd_last * 1e6
let tight_edge1_us = edge_1 * 1e6
let tight_edge5_us = edge_5 * 1e6
echo "tight_idd_ua = $&tight_idd_ua"
echo "tight_idd_late_ua = $&tight_idd_late_ua"
echo "tight_edge1_us = $&tight_edge1_us"
echo "tight_edge5_us = $&tight_edge5_us"
.endc
.end
