Calibrate: supply ramp, reset release, trim search against the reference
.param code = 0 load = 0 ref_on = 1 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out cal_done cal_err rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 half

* progress, and the stop at the figure
* The run pauses every 0.5 ms to print the simulated time and the code, and
* when cal_done rises. It ends 0.35 ms after cal_done, about eleven periods,
* two or more past the ninth clock edge that the error is taken to. Without
* cal_done it runs on to 6.4 ms and the measures below fail.
let report_at = 0.5m
let cal_end = 6.4m
let calibrated = 0
stop when v(cal_done) > 0.6
stop when time > $&report_at
tran 20n 6.4m 0 100n
while length(time) > 0
  let at = length(time) - 1
  let now = time[at]
  if now ge cal_end
    break
  end
  let vh = v(half)[0]
  let code_now = (v(trim0)[at] gt vh) + 2 * (v(trim1)[at] gt vh) + 4 * (v(trim2)[at] gt vh)
  let code_now = code_now + 8 * (v(trim3)[at] gt vh) + 16 * (v(trim4)[at] gt vh)
  let code_now = code_now + 32 * (v(trim5)[at] gt vh) + 64 * (v(trim6)[at] gt vh)
  let now_ms = now * 1e3
  echo "calibrate at $&now_ms ms, trim code $&code_now"
  if calibrated = 0
    if v(cal_done)[at] gt 0.6
      let calibrated = 1
      let cal_end = now + 0.35m
    end
  end
  if now ge report_at
    let report_at = report_at + 0.5m
  end
  delete all
  if calibrated = 0
    stop when v(cal_done) > 0.6
  end
  stop when time > $&report_at
  stop when time > $&cal_end
  resume
end

let vh = v(half)[0]
meas tran release_s when v(rst_n)=$&vh rise=1
meas tran cal_done_s when v(cal_done)=$&vh rise=1
meas tran edge_first_cal_s when v(clk_out)=$&vh rise=1 td=$&cal_done_s
meas tran edge_last_cal_s when v(clk_out)=$&vh rise=9 td=$&cal_done_s
let periods_cal = 8

* code in use at the end of the run
let last = length(v(trim0)) - 1
let code = (v(trim0)[last] gt vh) + 2 * (v(trim1)[last] gt vh) + 4 * (v(trim2)[last] gt vh) + 8 * (v(trim3)[last] gt vh)
let code = code + 16 * (v(trim4)[last] gt vh) + 32 * (v(trim5)[last] gt vh) + 64 * (v(trim6)[last] gt vh)
let cal_err_end = v(cal_err)[last] gt vh
echo "periods_cal = $&periods_cal"
echo "code = $&code"
echo "cal_err_end = $&cal_err_end"
.endc
.end
