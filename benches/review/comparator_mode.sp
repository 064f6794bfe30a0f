* fogtick_comparator rising-edge delay, clock mode against compensation mode

* stimulus
* The hold node starts 30 mV under the threshold, about where the previous
* hold left it, and is precharged at four times the ramp slope.
.param ibfull=25n
.param ibhalf=12.5n
.param slope=28.6k
.param hold_start=-30m
.param precharge_end=7u
.param precharge_end_half=7u
.param discharge_time=15u
.csparam vsupply={vdd}

* threshold, one nfet_01v8 diode at 100 nA
* It gives 0.42 V at tt, 0.46 V at ss_cold and 0.35 V at ff_hot, which spans
* the common-mode range the comparator sees in the IP.
ivt 0 vthr 100n
xmvt vthr vthr 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* clock mode, full bias
vsa vdda 0 {vdd}
iba vdda biasa {ibfull}
vrampa rampa 0 pwl(0 0 1u 0 21u {20u*slope} 21.1u 0)
rinpa rampa inpa 10k
einna srcinna 0 vthr 0 1
rinna srcinna inna 10k
xcmpa vdda 0 inpa inna biasa outa fogtick_comparator
xinva outa 0 0 vdda vdda outba sky130_fd_sc_hd__inv_1

* compensation mode, full bias
vsb vddb 0 {vdd}
ibb vddb biasb {ibfull}
einpb srcinpb 0 vthr 0 1
rinpb srcinpb inpb 10k
vofb offb 0 pwl(0 {hold_start} 2u {hold_start} {precharge_end} {hold_start+4*slope*(precharge_end-2u)}
+ {precharge_end+discharge_time} {hold_start+4*slope*(precharge_end-2u)-slope*discharge_time})
binnb srcinnb 0 v=v(vthr)+v(offb)
rinnb srcinnb innb 10k
xcmpb vddb 0 inpb innb biasb outb fogtick_comparator
xinvb outb 0 0 vddb vddb outbb sky130_fd_sc_hd__inv_1

* clock mode, half bias
vsc vddc 0 {vdd}
ibc vddc biasc {ibhalf}
rinpc rampa inpc 10k
rinnc srcinna innc 10k
xcmpc vddc 0 inpc innc biasc outc fogtick_comparator
xinvc outc 0 0 vddc vddc outbc sky130_fd_sc_hd__inv_1

* compensation mode, half bias
vsd vddd 0 {vdd}
ibd vddd biasd {ibhalf}
vofd offd 0 pwl(0 {hold_start} 2u {hold_start} {precharge_end_half} {hold_start+4*slope*(precharge_end_half-2u)}
+ {precharge_end_half+discharge_time} {hold_start+4*slope*(precharge_end_half-2u)-slope*discharge_time})
binnd srcinnd 0 v=v(vthr)+v(offd)
rinnd srcinnd innd 10k
rinpd srcinpb inpd 10k
xcmpd vddd 0 inpd innd biasd outd fogtick_comparator
xinvd outd 0 0 vddd vddd outbd sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let mid = vsupply/2
save v(inpa) v(inna) v(outa) v(inpb) v(innb) v(outb) v(inpc) v(innc) v(outc)
+ v(inpd) v(innd) v(outd) i(vsa)

* find where the precharge trips each comparator
tran 2n 6u 0 2n
meas tran trip_full when v(outb)=$&mid fall=1 > /dev/null
meas tran trip_half when v(outd)=$&mid fall=1 > /dev/null

* The precharge runs 1.5 us past the trip, as the timer does in the IP, so
* the first stage sits on its rail before the compensation-mode crossing.
let end_full = trip_full + 1.5u
let end_half = trip_half + 1.5u
alterparam precharge_end = $&end_full
alterparam precharge_end_half = $&end_half
reset
tran 2n 32u 0 2n

let dpa = v(inpa) - v(inna)
let dpb = v(inpb) - v(innb)
let dpc = v(inpc) - v(innc)
let dpd = v(inpd) - v(innd)
meas tran tca trig dpa val=0 rise=1 targ v(outa) val=$&mid rise=1 > /dev/null
meas tran tcb trig dpb val=0 rise=1 targ v(outb) val=$&mid rise=1 > /dev/null
meas tran tcc trig dpc val=0 rise=1 targ v(outc) val=$&mid rise=1 > /dev/null
meas tran tcd trig dpd val=0 rise=1 targ v(outd) val=$&mid rise=1 > /dev/null
meas tran isa avg i(vsa) from=1u to=31u > /dev/null

* idd_na includes the bias current, drawn from the same supply
let delay_clock_ns = tca*1e9
let delay_comp_ns = tcb*1e9
let delay_diff_ns = delay_comp_ns - delay_clock_ns
let delay_clock_half_ns = tcc*1e9
let delay_comp_half_ns = tcd*1e9
let delay_diff_half_ns = delay_comp_half_ns - delay_clock_half_ns
let idd_na = -isa*1e9
print delay_clock_ns delay_comp_ns delay_diff_ns
print delay_clock_half_ns delay_comp_half_ns delay_diff_half_ns
print idd_na
.endc

.end
