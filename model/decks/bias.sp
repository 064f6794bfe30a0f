Bias and trim at five codes: I_ref, V_ref, V_thr and the mirrored currents
.include @HEADER@
.include @NETLIST@

* supply ramp, then codes 0, 32, 64, 96 and 127 in 30 us steps from 50 us
vsup vdd 0 pwl(0 0 10u @VDD@)
vlp lp 0 0
xbias vdd 0 rtb lp vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias
vref rtb rt 0
xtrim rt 0 t0 t1 t2 t3 t4 t5 t6 fogtick_trim
vcode code 0 pwl(0 0.25 50u 0.25 50.1u 32.25 80u 32.25 80.1u 64.25 110u 64.25 110.1u 96.25 140u 96.25 140.1u 127.25)
bt0 t0 0 v = @VDD@ * (1 - (floor(v(code) / 1) - 2 * floor(v(code) / 2)))
bt1 t1 0 v = @VDD@ * (1 - (floor(v(code) / 2) - 2 * floor(v(code) / 4)))
bt2 t2 0 v = @VDD@ * (1 - (floor(v(code) / 4) - 2 * floor(v(code) / 8)))
bt3 t3 0 v = @VDD@ * (1 - (floor(v(code) / 8) - 2 * floor(v(code) / 16)))
bt4 t4 0 v = @VDD@ * (1 - (floor(v(code) / 16) - 2 * floor(v(code) / 32)))
bt5 t5 0 v = @VDD@ * (1 - (floor(v(code) / 32) - 2 * floor(v(code) / 64)))
bt6 t6 0 v = @VDD@ * (1 - (floor(v(code) / 64) - 2 * floor(v(code) / 128)))

* ramp current into the ramp block's parking diode, as between ramps
vpr iramp irampl 0
xramp vdd 0 irampl 0 0 vdd vdd ramp1 ramp2 fogtick_ramp

* next-stage loads, each measured one through a 0 V probe
vpd1 ld1 idis1 0
xld1 ld1 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 idis2 idis2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpp1 ipre1 lp1 0
xlp1 lp1 lp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ipre2 ipre2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 icmp1 icmp1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 icmp2 icmp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xly1 idly1 idly1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2 idly2 idly2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 0 vthr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 0 vthr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option temp = @TEMP@
save rt vthr vref#branch vpr#branch vpd1#branch vpp1#branch
tran 0.2u 170u 0 0.5u

* averages over the last 5 us of each code
let k = 0
foreach code 0 32 64 96 127
  let stop = 50u + 30u * k
  let start = stop - 5u
  meas tran iref_$code avg vref#branch from=$&start to=$&stop
  meas tran vref_$code avg v(rt) from=$&start to=$&stop
  meas tran vthr_$code avg v(vthr) from=$&start to=$&stop
  meas tran iramp_$code avg vpr#branch from=$&start to=$&stop
  meas tran idis_$code avg vpd1#branch from=$&start to=$&stop
  meas tran ipre_$code avg vpp1#branch from=$&start to=$&stop
  let early = start - 5u
  meas tran early_$code avg vref#branch from=$&early to=$&start
  let k = k + 1
end
.endc
.end
