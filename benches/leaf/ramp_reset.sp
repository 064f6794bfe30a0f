* ramp_reset: ramp node left by a reset of one half period, steering off

.param half_period = 15.26u
.param v_start = 0.45

vvdd vdd 0 {vdd}
iiramp vdd iramp 100n

* controls through kit buffers, as in the core
* steering stays off; rst rises at the end of a ramp and falls one half period later
vchg chg_src 0 0
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd} {10n + half_period} {vdd} {10.1n + half_period} 0)
xbchg1 chg_src vss vss vdd vdd chg sky130_fd_sc_hd__buf_1
xbrst1 rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
vvss vss 0 0

* both sides reset together, each on its own ramp capacitor
xdut vdd vss iramp chg chg rst rst ramp1 ramp2 fogtick_ramp
xc1a ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc1b ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2a ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2b ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
.ic v(ramp1) = {v_start} v(ramp2) = {v_start}

.control
set num_threads=1
save ramp1 ramp2 rst vdd
tran 1n 17u 0 10n

* 1 us after the reset opens
let vh = v(vdd)[0] / 2
meas tran open_at when v(rst)=$&vh fall=1
let probe_at = open_at + 1u
meas tran side1 find v(ramp1) at=$&probe_at
meas tran side2 find v(ramp2) at=$&probe_at
let side1_mv = side1 * 1000
let side2_mv = side2 * 1000
let residue_mv = side1_mv
if abs(side2_mv) > abs(side1_mv)
  let residue_mv = side2_mv
end
echo "side1_mv = $&side1_mv"
echo "side2_mv = $&side2_mv"
echo "residue_mv = $&residue_mv"
.endc
.end
