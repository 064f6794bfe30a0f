* fogtick_bias start-up from a 10 us supply ramp, trim resistor at code 54

.option method=gear
vsup vdd 0 pwl(0 0 10u {vdd})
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

* Next-stage loads
xlr iramp iramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1 idis1 idis1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 idis2 idis2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 ipre1 ipre1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ipre2 ipre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 icmp1 icmp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 icmp2 icmp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xly1 idly1 idly1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2 idly2 idly2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vref#branch
tran 0.1u 400u

* Final current, then the last sample outside the 1 % band
meas tran iref_final avg i(vref) from=350u to=400u
let outside = abs(i(vref) - iref_final) gt 0.01 * abs(iref_final)
let settle_us = vecmax(time * outside) * 1e6
if iref_final > 10n
  print settle_us
  set wr_singlescale
  wrdata startup.txt vref#branch
else
  echo no bias current after the ramp
end
.endc
.end
