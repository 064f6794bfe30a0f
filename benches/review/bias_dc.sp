* fogtick_bias supply sweep from 1.95 V down to 1.2 V, trim resistor at code 54

.option method=gear
* Start-up ramp to 1.95 V, then down to 1.2 V at 0.5 mV/us
vsup vdd 0 pwl(0 0 10u 1.95 100u 1.95 1600u 1.2)
vgnd vss 0 0
vlp lp vss 0
vblk vdd vddb 0

xbias vddb vss rtb lp vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias
vref rtb rt 0

* Trim at code 54, each t pin takes the inverted bit
xtrim rt vss t0 t1 t2 t3 t4 t5 t6 fogtick_trim
et0 t0 vss vdd vss 1
vt1 t1 vss 0
vt2 t2 vss 0
et3 t3 vss vdd vss 1
vt4 t4 vss 0
vt5 t5 vss 0
et6 t6 vss vdd vss 1

* Next-stage loads, each through a 0 V probe
vpr iramp lr 0
xlr lr lr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd1 ld1 idis1 0
xld1 ld1 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 idis2 idis2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpp1 ipre1 lp1 0
xlp1 lp1 lp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ipre2 ipre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc1 icmp1 lc1 0
xlc1 lc1 lc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 icmp2 icmp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpy ly idly1 0
xly ly ly vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2 idly2 idly2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd rt vthr vref#branch vblk#branch vpr#branch vpd1#branch vpp1#branch vpc1#branch vpy#branch
tran 0.5u 1600u 0 1u

* Values at a supply point are averaged over the 4 mV around it
let iref = i(vref)
let ratio = i(vpr) / i(vref)
let near = abs(v(vdd) - 1.95) le 2m
let near = near * (time ge 50u)
let iref_1v95_na = mean(iref * near) / mean(near) * 1e9
let near = abs(v(vdd) - 1.8) le 2m
let near = near * (time ge 50u)
let iref_1v8_na = mean(iref * near) / mean(near) * 1e9
let ratio_1v8 = mean(ratio * near) / mean(near)
let vref_1v8 = mean(v(rt) * near) / mean(near)
let vthr_1v8 = mean(v(vthr) * near) / mean(near)
let idd_block_1v8_na = mean(i(vblk) * near) / mean(near) * 1e9
let iramp_1v8_na = mean(i(vpr) * near) / mean(near) * 1e9
let idis_1v8_na = mean(i(vpd1) * near) / mean(near) * 1e9
let ipre_1v8_na = mean(i(vpp1) * near) / mean(near) * 1e9
let icmp_1v8_na = mean(i(vpc1) * near) / mean(near) * 1e9
let idly_1v8_na = mean(i(vpy) * near) / mean(near) * 1e9
let near = abs(v(vdd) - 1.6) le 2m
let near = near * (time ge 50u)
let iref_1v6_na = mean(iref * near) / mean(near) * 1e9
let near = abs(v(vdd) - 1.4) le 2m
let near = near * (time ge 50u)
let iref_1v4_na = mean(iref * near) / mean(near) * 1e9
let near = abs(v(vdd) - 1.2) le 2m
let near = near * (time ge 50u)
let iref_1v2_na = mean(iref * near) / mean(near) * 1e9

* Largest changes from 1.4 V up, on the falling sweep
let upper = (v(vdd) ge 1.4) * (time ge 100u)
let iref_spread_pct = vecmax(abs(iref * 1e9 - iref_1v4_na) * upper) / iref_1v4_na * 100
let rmax = vecmax(ratio * upper)
let rmin = vecmin(ratio * upper + (1 - upper) * 10)
let iramp_ratio_change_pct = (rmax - rmin) / ratio_1v8 * 100

if iref_1v8_na gt 10
  print iref_1v95_na iref_1v8_na iref_1v6_na iref_1v4_na iref_1v2_na
  print iref_spread_pct iramp_ratio_change_pct vref_1v8 vthr_1v8
  print idd_block_1v8_na iramp_1v8_na idis_1v8_na ipre_1v8_na icmp_1v8_na idly_1v8_na
else
  echo no bias current at 1.8 V
end
.endc
.end
