Supply: stored code 54, reference low, logic as kit cells on transistors
.param code = 54 load = 1 ref_on = 0 lp_on = 0 release = 5u
.include $ROOT/benches/pins_static.spice
.include $ROOT/benches/logic_cells.spice

* Gear integration, because the trapezoidal rule made the timer outputs ring
* from step to step (done2 alternated between 1.75 and 1.85 V at a 5 ns step).
* trtol = 1 and chgtol = 1e-17 make the truncation-error control follow the kit
* cells' nodes, which hold a few fC. At the default tolerances ngspice stepped
* across cell edges in one step of 0.6 to 4 ns and flipped flip-flops that no
* clock had reached, or missed a clock edge, at times that moved with the
* largest step (doc/design_notes.md).
.options method=gear trtol=1 chgtol=1e-17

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
