* fogtick_comparator rising-edge delay at the ramp slope

.param ibias=25n
.param slope=28.6k
.csparam vsupply={vdd}

* threshold, one nfet_01v8 diode at 100 nA as in the IP
ivt 0 vthr 100n
xmvt vthr vthr 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ramp into inp, threshold into inn, both through 10 kohm
* The ramp rests at 0 V for 1 us and then crosses the threshold after about
* 15 us, so the first stage starts from its rail as in clock mode.
vs vdd 0 {vdd}
ib vdd bias {ibias}
vramp ramp 0 pwl(0 0 1u 0 21u {20u*slope})
rinp ramp inp 10k
rinn vthr inn 10k
xdut vdd 0 inp inn bias out fogtick_comparator
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let mid = vsupply/2
save v(inp) v(inn) v(out)
tran 2n 21u 0 2n
let diff = v(inp) - v(inn)
meas tran crossing when diff=0 rise=1 > /dev/null
meas tran rising when v(out)=$&mid rise=1 from=$&crossing > /dev/null
let delay_ns = (rising - crossing)*1e9
let threshold_v = v(inn)[length(v(inn))-1]
print delay_ns threshold_v
.endc

.end
