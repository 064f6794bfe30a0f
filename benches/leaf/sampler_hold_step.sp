* sampler_hold_step: hold-node step when the discharge switch opens

.param t_clear = 1u
.param t_ext = 3u
.param t_pre_end = 7.7u
.param t_hold = 40u
.param edge = 2n
.options reltol=1e-5

vvdd vdd 0 {vdd}
vvss vss 0 0
vramp ramp 0 0

* threshold, one nfet_01v8 diode at 100 nA as in the IP
ivt vdd vthr 100n
xmvt vthr vthr vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* discharge sink, 100 nA for 28.6 mV/us on 3.5 pF
iref_dis vdd ndis 100n
xmdis1 ndis ndis vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdis2 idis ndis vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge source, four times the discharge
iref_pre npre vss 400n
xmpre1 npre npre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre2 ipre npre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer sink, 10/11 of I_ref as the bias gives it
iref_dly vdd ndly 90.91n
xmdly1 ndly ndly vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdly2 idly ndly vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* controls through kit buffers, as in the core
* Clear, precharge with the timer started part way, then discharge until t_hold.
* sel stays low, so cp carries V_thr as in compensation mode.
vclr clr_src 0 pwl(0 {vdd} {t_clear} {vdd} {t_clear + edge} 0)
vpre pre_src 0 pwl(0 0 {t_clear + 0.1u} 0 {t_clear + 0.1u + edge} {vdd} {t_pre_end} {vdd} {t_pre_end + edge} 0)
vdis dis_src 0 pwl(0 0 {t_pre_end + 0.1u} 0 {t_pre_end + 0.1u + edge} {vdd} {t_hold} {vdd} {t_hold + edge} 0)
vsel sel_src 0 0
vext ext_src 0 pwl(0 0 {t_ext} 0 {t_ext + edge} {vdd})
xbclr clr_src vss vss vdd vdd clr sky130_fd_sc_hd__buf_1
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_1
xbdis dis_src vss vss vdd vdd dis sky130_fd_sc_hd__buf_1
xbsel sel_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_1
xbext ext_src vss vss vdd vdd ext sky130_fd_sc_hd__buf_1

xdut vdd vss vthr ramp ipre idis idly clr pre dis sel ext cp cn done fogtick_sampler
xbdone done vss vss vdd vdd done_out sky130_fd_sc_hd__buf_1

* hold capacitor, two 29.5 um MIM squares as in the IP
xch1 cn vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xch2 cn vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

.control
set num_threads=1
save cn dis vdd ext done

* first run finds where cn passes 0.45 V, the second opens the switch there
tran 2n 30u 0 10n
meas tran crossing when v(cn)=0.45 fall=1
alterparam t_hold = $&crossing
reset
let stop = crossing + 1.5u
tran 2n $&stop 0 5n

* step against the discharge line, extended through the fall of dis
let vh = v(vdd)[0] / 2
meas tran opened when v(dis)=$&vh fall=1
let early = opened - 2u
let late = opened - 0.2u
let after = opened + 1u
meas tran cn_early find v(cn) at=$&early
meas tran cn_late find v(cn) at=$&late
meas tran cn_after find v(cn) at=$&after
let slope_v_per_us = (cn_late - cn_early) / 1.8
let cn_line = cn_late + slope_v_per_us * 0.2
let step_mv = (cn_after - cn_line) * 1000
let slope_mv_per_us = slope_v_per_us * 1000
let held_v = cn_after
echo "slope_mv_per_us = $&slope_mv_per_us"
echo "held_v = $&held_v"
echo "step_mv = $&step_mv"

* timer length, from ext to done at vdd/2, for comparison with the schematic
meas tran ext_up when v(ext)=$&vh rise=1
meas tran done_up when v(done)=$&vh rise=1
let timer_us = (done_up - ext_up) * 1e6
echo "timer_us = $&timer_us"
.endc
.end
