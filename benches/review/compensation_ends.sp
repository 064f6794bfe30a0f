Compensation at the ends of the trim range: share of the half period at codes 0 and 127, lp low then high
.param code = 0 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save chg1 chg2 dis1 ext1 done1 half

* code 0, full bias
tran 50n 200u 0 50n
let vh = v(half)[0]
let vfull = 2 * vh
set vdd_level = "$&vfull"
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
let share_code0_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
echo "share_code0_pct = $&share_code0_pct"

* code 0, half bias
destroy all
reset
alter vlp dc = $vdd_level
tran 50n 200u 0 50n
let vh = v(half)[0]
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
let share_code0_lp_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
echo "share_code0_lp_pct = $&share_code0_lp_pct"

* code 127, full bias
destroy all
reset
alter vlp dc = 0
alter vtin0 dc = $vdd_level
alter vtin1 dc = $vdd_level
alter vtin2 dc = $vdd_level
alter vtin3 dc = $vdd_level
alter vtin4 dc = $vdd_level
alter vtin5 dc = $vdd_level
alter vtin6 dc = $vdd_level
tran 50n 200u 0 50n
let vh = v(half)[0]
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
let share_code127_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
echo "share_code127_pct = $&share_code127_pct"

* code 127, half bias
* reset undoes every alter, so the code is set again
destroy all
reset
alter vlp dc = $vdd_level
alter vtin0 dc = $vdd_level
alter vtin1 dc = $vdd_level
alter vtin2 dc = $vdd_level
alter vtin3 dc = $vdd_level
alter vtin4 dc = $vdd_level
alter vtin5 dc = $vdd_level
alter vtin6 dc = $vdd_level
tran 50n 200u 0 50n
let vh = v(half)[0]
meas tran ramp_end when v(chg1)=$&vh fall=1 td=100u
meas tran other_end when v(chg2)=$&vh fall=1 td=$&ramp_end
meas tran hold when v(dis1)=$&vh fall=1 td=$&ramp_end
let share_code127_lp_pct = (hold - ramp_end) / (other_end - ramp_end) * 100
echo "share_code127_lp_pct = $&share_code127_lp_pct"
.endc
.end
