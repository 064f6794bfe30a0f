Line: fixed code 54, free-running at 1.4, 1.6, 1.8 and 1.95 V
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half

* Each supply, in units of 10 mV, runs on a fresh start of the logic model.
foreach tag 140 160 180 195
  let supply = $tag / 100
  alter @vvdd[pwl] = [ 0 0 10u $&supply ]
  * stop at the figure: pause at 100 us and at the next two rising clock
  * edges, then end half a period past the ninth
  stop when time > 100u
  tran 50n 520u 0 200n
  let vh = v(half)[0]
  let rises = 0
  while rises < 2
    delete all
    stop when v(clk_out) < $&vh
    resume
    delete all
    stop when v(clk_out) > $&vh
    resume
    let rises = rises + 1
    if rises = 1
      let first_rise = time[length(time) - 1]
    end
  end
  let run_end = first_rise + 8.5 * (time[length(time) - 1] - first_rise)
  delete all
  stop when time > $&run_end
  resume
  meas tran edge_first_v{$tag}_s when v(clk_out)=$&vh rise=1 td=100u
  meas tran edge_last_v{$tag}_s when v(clk_out)=$&vh rise=9 td=100u
  echo "periods_v{$tag} = 8"
  destroy all
  reset
end
.endc
.end
