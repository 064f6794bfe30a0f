Supply steps: first clock edge at a 20 ns and at a 200 ns largest time step, logic as kit cells on transistors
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
save clk_out half rst_n

op
if length(v(rst_n)) = 0
  echo "error: operating point did not converge"
  quit 1
end

* 20 ns largest step
tran 20n 70u 0 20n
let vh = v(half)[0]
meas tran release_a when v(rst_n)=$&vh rise=1
meas tran edge_a when v(clk_out)=$&vh rise=1
let first_edge_20n_us = (edge_a - release_a) * 1e6
echo "first_edge_20n_us = $&first_edge_20n_us"
destroy all

* 200 ns largest step
reset
tran 50n 70u 0 200n
let vh = v(half)[0]
meas tran release_b when v(rst_n)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=1
let first_edge_200n_us = (edge_b - release_b) * 1e6
echo "first_edge_200n_us = $&first_edge_200n_us"

let step_shift_ns = (first_edge_200n_us - first_edge_20n_us) * 1e3
echo "step_shift_ns = $&step_shift_ns"
.endc
.end
