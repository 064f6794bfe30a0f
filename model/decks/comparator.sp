Comparator delays in clock and compensation mode at full and half bias, and the precharge timer
.include @HEADER@
.include @NETLIST@
.include @DIR@/kit_cells.spice

* two bias blocks at one code, lp low (a, b) and lp high (c, d)
.param slope = @SLOPE@
.param hold_start = @HOLD_START@
.param t0 = 70u
vsup vdd 0 pwl(0 0 10u @VDD@)
vlow lpa 0 0
vhigh lpb 0 @VDD@
xbiasa vdd 0 rta lpa vthra iramp_a idis_a idis2_a ipre_a ipre2_a icmp_a icmp_b idly_a idly2_a fogtick_bias
vrefa rta rta_t 0
xtrima rta_t 0 ta0 ta1 ta2 ta3 ta4 ta5 ta6 fogtick_trim
xbiasb vdd 0 rtb lpb vthrb iramp_b idis_b idis2_b ipre_b ipre2_b icmp_c icmp_d idly_b idly2_b fogtick_bias
vrefb rtb rtb_t 0
xtrimb rtb_t 0 ta0 ta1 ta2 ta3 ta4 ta5 ta6 fogtick_trim
.param code = @CODE@
vt0 ta0 0 {@VDD@ * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
vt1 ta1 0 {@VDD@ * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
vt2 ta2 0 {@VDD@ * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
vt3 ta3 0 {@VDD@ * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
vt4 ta4 0 {@VDD@ * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
vt5 ta5 0 {@VDD@ * (1 - (floor(code / 32) - 2 * floor(code / 64)))}
vt6 ta6 0 {@VDD@ * (1 - (floor(code / 64) - 2 * floor(code / 128)))}

* unused bias outputs into diode loads
xlra iramp_a iramp_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrb iramp_b iramp_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2a idis2_a idis2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2b idis2_b idis2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2a ipre2_a ipre2_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2b ipre2_b ipre2_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2a idly2_a idly2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2b idly2_b idly2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock mode: inputs through 10 kohm, + steps from V_thr to the ramp's start
* and ramps at the slope to V_comp on -.
bpa pa_src 0 v = time < t0 + 1u ? v(vthra) : (time - t0 - 1u) * slope
bna na_src 0 v = v(vthra) + hold_start
bpc pc_src 0 v = time < t0 + 1u ? v(vthrb) : (time - t0 - 1u) * slope
bnc nc_src 0 v = v(vthrb) + hold_start
rpa pa_src pa 10k
rna na_src na 10k
rpc pc_src pc 10k
rnc nc_src nc 10k
xcmpa vdd 0 pa na icmp_a outa fogtick_comparator
xcmpb vdd 0 pb nb icmp_b outb fogtick_comparator
xcmpc vdd 0 pc nc icmp_c outc fogtick_comparator
xcmpd vdd 0 pd nd icmp_d outd fogtick_comparator
xrxa outa 0 0 vdd vdd rxa sky130_fd_sc_hd__inv_1
xrxb outb 0 0 vdd vdd rxb sky130_fd_sc_hd__inv_1
xrxc outc 0 0 vdd vdd rxc sky130_fd_sc_hd__inv_1
xrxd outd 0 0 vdd vdd rxd sky130_fd_sc_hd__inv_1
cwpa pa 0 5f
cwna na 0 5f
cwpc pc 0 5f
cwnc nc 0 5f

* Compensation mode on the real blocks: each comparator's + input is its
* bias block's V_thr through a sampler's selector, and - is that sampler's
* hold node on the capacitor leaf, cleared, precharged, held on for the timer
* past the fall and then discharged. The hold ends lower than behind an ideal
* V_thr source, because the comparator's edge kicks V_thr through the pair.
* The precharge starts from a cleared hold, so the fall comes from a first
* stage that has rested high for 4 us, where in the IP it rose just before.
.param ext_on = 71u
.param ext_on_half = 71u
.param dis_on = 82u
.param dis_on_half = 82u
vclr clr_src 0 pwl(0 @VDD@ 69u @VDD@ 69.001u 0)
vpreb preb_src 0 pwl(0 0 70u 0 70.001u @VDD@ {dis_on} @VDD@ {dis_on + 1n} 0)
vdisb disb_src 0 pwl(0 0 {dis_on} 0 {dis_on + 1n} @VDD@)
vextb extb_src 0 pwl(0 0 {ext_on} 0 {ext_on + 1n} @VDD@)
vpred pred_src 0 pwl(0 0 70u 0 70.001u @VDD@ {dis_on_half} @VDD@ {dis_on_half + 1n} 0)
vdisd disd_src 0 pwl(0 0 {dis_on_half} 0 {dis_on_half + 1n} @VDD@)
vextd extd_src 0 pwl(0 0 {ext_on_half} 0 {ext_on_half + 1n} @VDD@)
vsel sel_src 0 0
rclr clr_src clr_pin 1k
rpreb preb_src preb_pin 1k
rdisb disb_src disb_pin 1k
rextb extb_src extb_pin 1k
rpred pred_src pred_pin 1k
rdisd disd_src disd_pin 1k
rextd extd_src extd_pin 1k
rsel sel_src sel_pin 1k
xbclr clr_pin 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
xbpreb preb_pin 0 0 vdd vdd preb sky130_fd_sc_hd__buf_1
xbdisb disb_pin 0 0 vdd vdd disb sky130_fd_sc_hd__buf_1
xbextb extb_pin 0 0 vdd vdd extb sky130_fd_sc_hd__buf_1
xbpred pred_pin 0 0 vdd vdd pred sky130_fd_sc_hd__buf_1
xbdisd disd_pin 0 0 vdd vdd disd sky130_fd_sc_hd__buf_1
xbextd extd_pin 0 0 vdd vdd extd sky130_fd_sc_hd__buf_1
xbsel sel_pin 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1
xsampb vdd 0 vthra 0 ipre_a idis_a idly_a clr preb disb sel extb pb nb doneb fogtick_sampler
xsampd vdd 0 vthrb 0 ipre_b idis_b idly_b clr pred disd sel extd pd nd doned fogtick_sampler
xcaps 0 0 nb nd 0 fogtick_capacitors
cwpb pb 0 5f
cwnb nb 0 5f
cwpd pd 0 5f
cwnd nd 0 5f
xbdoneb doneb 0 0 vdd vdd doneb_rx sky130_fd_sc_hd__buf_1
xbdoned doned 0 0 vdd vdd doned_rx sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option temp = @TEMP@
let mid = @VDD@ / 2
save pa na pb nb pc nc pd nd rxa rxb rxc rxd extb doneb extd doned vrefa#branch vrefb#branch vthra vthrb

* first pass finds where the precharge trips each comparator, and the timer
tran 20n 80u 0 50n
meas tran trip_full when v(rxb)=$&mid rise=1 td=70u > /dev/null
meas tran trip_half when v(rxd)=$&mid rise=1 td=70u > /dev/null
meas tran ext_rise when v(extb)=$&mid rise=1 td=70u > /dev/null
meas tran done_rise when v(doneb)=$&mid rise=1 td=70u > /dev/null
let timer_first = done_rise - ext_rise

* The timer starts at the fall and the discharge when it ends, as in the IP.
let end_full = trip_full + timer_first
let end_half = trip_half + timer_first
alterparam ext_on = $&trip_full
alterparam ext_on_half = $&trip_half
alterparam dis_on = $&end_full
alterparam dis_on_half = $&end_half
set td_full = "$&end_full"
set td_half = "$&end_half"
reset
option temp = @TEMP@
tran 20n @TSTOP@ 0 50n

* delays from the zero crossing of the input difference to the receiver's edge
let dpa = v(pa) - v(na)
let dpb = v(pb) - v(nb)
let dpc = v(pc) - v(nc)
let dpd = v(pd) - v(nd)
meas tran fall_clock trig dpa val=0 fall=1 td=70u targ v(rxa) val=$&mid rise=1 td=70u
meas tran rise_clock trig dpa val=0 rise=1 td=71.1u targ v(rxa) val=$&mid fall=1 td=71.1u
meas tran fall_comp trig dpb val=0 fall=1 td=70u targ v(rxb) val=$&mid rise=1 td=70u
meas tran fall_clock_lp trig dpc val=0 fall=1 td=70u targ v(rxc) val=$&mid rise=1 td=70u
meas tran rise_clock_lp trig dpc val=0 rise=1 td=71.1u targ v(rxc) val=$&mid fall=1 td=71.1u
meas tran fall_comp_lp trig dpd val=0 fall=1 td=70u targ v(rxd) val=$&mid rise=1 td=70u
meas tran timer_s trig v(extb) val=$&mid rise=1 td=70u targ v(doneb) val=$&mid rise=1 td=70u

* compensation-mode rise as the hold it leaves: (V_thr - hold) / discharge slope
meas tran hold_full_s when v(rxb)=$&mid fall=1 td=$td_full
meas tran hold_half_s when v(rxd)=$&mid fall=1 td=$td_half
meas tran hold_full find v(nb) at=$&hold_full_s
meas tran hold_half find v(nd) at=$&hold_half_s
let slope_at_a = $td_full + 1u
let slope_at_b = $td_full + 3u
meas tran nb_a find v(nb) at=$&slope_at_a
meas tran nb_b find v(nb) at=$&slope_at_b
let slope_at_c = $td_half + 1u
let slope_at_d = $td_half + 3u
meas tran nd_a find v(nd) at=$&slope_at_c
meas tran nd_b find v(nd) at=$&slope_at_d
meas tran iref_a avg vrefa#branch from=65u to=70u
meas tran iref_b avg vrefb#branch from=65u to=70u
meas tran vthr_a avg v(vthra) from=65u to=70u
meas tran vthr_b avg v(vthrb) from=65u to=70u
let rise_comp = (vthr_a - hold_full) / ((nb_a - nb_b) / 2u)
let rise_comp_lp = (vthr_b - hold_half) / ((nd_a - nd_b) / 2u)
echo "rise_comp = $&rise_comp"
echo "rise_comp_lp = $&rise_comp_lp"
.endc
.end
