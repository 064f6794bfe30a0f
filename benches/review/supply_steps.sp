Supply steps: first clock edge at a 20 ns and at a 200 ns largest time step, logic as kit cells on transistors
.param code = 54 load = 1 ref_on = 0 lp_on = 0 release = 5u
.include $ROOT/benches/pins_static.spice
.include $ROOT/benches/logic_cells.spice

.control
set num_threads=1
* control nets and timer nodes, written out so that the two runs can be
* compared event by event
save clk_out half rst_n c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 pre1 pre2 dis1 dis2 ext1 ext2 xcore.xsamp1.x xcore.xsamp2.x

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
wrdata events_20n.txt clk_out c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 pre1 pre2 dis1 dis2 ext1 ext2 xcore.xsamp1.x xcore.xsamp2.x
* a shell variable outlives the plot that destroy removes
set first_20n = "$&first_edge_20n_us"
destroy all

* 200 ns largest step
reset
tran 50n 70u 0 200n
let vh = v(half)[0]
meas tran release_b when v(rst_n)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=1
let first_edge_200n_us = (edge_b - release_b) * 1e6
echo "first_edge_200n_us = $&first_edge_200n_us"
wrdata events_200n.txt clk_out c1 c2 done1 done2 chg1 chg2 rst1 rst2 clr1 pre1 pre2 dis1 dis2 ext1 ext2 xcore.xsamp1.x xcore.xsamp2.x

let step_shift_ns = (first_edge_200n_us - $first_20n) * 1e3
echo "step_shift_ns = $&step_shift_ns"
.endc
.end
