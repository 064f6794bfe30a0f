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

* stop at the figure
* The first rising clock edge comes about 38 us after release, once the start
* sequence has run, and each period from it draws the same current within
* about 0.1 % (doc/design_notes.md). The run pauses at that edge and ends
* 38 us later, one period of about 32 us at code 54 and some margin, so the
* average is taken over one whole period from that edge. The 200 ns largest
* step is the one that benches/review/supply_steps.sp compares with 20 ns.
stop when v(clk_out) > 0.9
tran 20n 180u 0 200n
if length(time) > 0
  let supply_end = time[length(time) - 1] + 38u
  delete all
  stop when time > $&supply_end
  resume
end
let vh = v(half)[0]
meas tran edge_a when v(clk_out)=$&vh rise=1
meas tran edge_b when v(clk_out)=$&vh rise=2
meas tran idd_avg avg vvdd#branch from=$&edge_a to=$&edge_b
let idd_ua = -idd_avg * 1e6
let clock_khz = 1 / (edge_b - edge_a) * 1e-3
echo "idd_ua = $&idd_ua"
echo "clock_khz = $&clock_khz"

* waveform for the datasheet's supply-current figure
set wr_singlescale
wrdata supply_current.txt vvdd#branch clk_out
.endc
.end
