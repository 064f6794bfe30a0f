Compensation: length of side 1's compensation against the half period, and its timer, lp low then high
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save chg1 chg2 pre1 ext1 done1 dis1 half

* full bias
tran 50n 200u 0 50n
let vh = v(half)[0]
let lp_high = 2 * vh
set lp_level = "$&lp_high"
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
meas tran ext_rise when v(ext1)=$&vh rise=1 td=$&ramp_end
meas tran done_rise when v(done1)=$&vh rise=1 td=$&ext_rise
let comp_share_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
let timer_us = (done_rise - ext_rise) * 1e6
echo "comp_share_pct = $&comp_share_pct"
echo "timer_us = $&timer_us"

* half bias, on a fresh start of the logic model
destroy all
reset
alter vlp dc = $lp_level
tran 50n 200u 0 50n
let vh = v(half)[0]
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
meas tran ext_rise when v(ext1)=$&vh rise=1 td=$&ramp_end
meas tran done_rise when v(done1)=$&vh rise=1 td=$&ext_rise
let comp_share_lp_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
let timer_lp_us = (done_rise - ext_rise) * 1e6
echo "comp_share_lp_pct = $&comp_share_lp_pct"
echo "timer_lp_us = $&timer_lp_us"
.endc
.end
