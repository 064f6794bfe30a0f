* fogtick_bias: V_gs/R current reference with V_thr, mirrored outputs and start-up

.subckt fogtick_bias vdd vss rt lp vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2

* Loop core
* The xnref group sets V_ref = V(rt) as its V_gs at I_ref. xfol follows ctl
* onto rt and passes the resistor current up into the mirror diode. W/L = 2/4
* puts V_ref near 0.49 V at tt. xfol is lvt and wide so that ctl stays about
* 0.36 V below vdd at ss_cold.
xnref1 nref rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nref rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref3 nref rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref4 nref rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc ctl ncas nref vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfol pg ctl rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Compensation
* Dominant pole on ctl, sized in the bias_loop bench with the trim resistor's
* own poly capacitance on rt.
xcc ctl vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* Mirror diode
* The mirror is lvt so that one V_SG, xfol and V_ref fit at ss_cold, where
* I_ref moves by 0.21 % from 1.4 V down to 1.2 V. Matched groups are repeated
* 2/16 fingers of I_ref/4 each, because a wider single device falls in another
* model bin, and 2/16 is large enough to hold the ramp current's mismatch near
* 1.4 % (sigma). The matched cascodes are 16/4, long for the output resistance
* of iramp, the others 8/2 per I_ref.
xpd1 pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3 pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdc pg pcas pd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Load of xnref, same group as the ramp source so that idis tracks iramp
xpl1 pl pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 pl pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl3 pl pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl4 pl pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplc ctl pcas pl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Ramp source
xpr1 pr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 pr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 pr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr4 pr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprc iramp pcas pr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Precharge sources, exactly 4 I_ref each
* Sixteen mirror units, because a compensation lasts about five times its
* timer only when precharge is four times the discharge current. Shorter
* fingers at the same W/L gave 4.8 times.
xpp1_1 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_2 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_3 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_4 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_5 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_6 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_7 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_8 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_9 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_10 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_11 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_12 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_13 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_14 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_15 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_16 pp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1c ipre1 pcas pp1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpp2_1 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_2 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_3 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_4 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_5 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_6 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_7 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_8 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_9 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_10 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_11 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_12 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_13 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_14 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_15 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_16 pp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2c ipre2 pcas pp2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Comparator bias, two legs of I_ref/8 per side
* lp high opens the source of the second leg.
xlp1 ls1 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1 pa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1c icmp1 pcas pa1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 pb1 pg ls1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1c icmp1 pcas pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 ls2 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 pa2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2c icmp2 pcas pa2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 pb2 pg ls2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2c icmp2 pcas pb2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Threshold
* I_ref/2 into 5.5 fingers of the xnref kind, N = 2.75. N sets the drift,
* so it was tuned for equal frequency at 0 and 70 C at tt (0.18 % apart).
xpt1 pt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt2 pt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptc vthr pcas pt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt1 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt3 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt4 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt5 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt6 nt vthr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc vthr ncas nt vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.8 pF with the diode's 1.4 uS decays an input-switch kick in 0.6 us, long
* before the next compensation reads vthr, and lets vthr follow start-up
xct1 vthr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Discharge sinks, copies of the xnref group
xnd11 nd1 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12 nd1 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13 nd1 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14 nd1 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1c idis1 ncas nd1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd21 nd2 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd22 nd2 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd23 nd2 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd24 nd2 rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2c idis2 ncas nd2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Precharge timer sinks, 10/11 I_ref each, one per sampler
* Fingers of the V_thr diode's unit, so the timers run slow until V_thr is
* up. The clear after reset lasts at least one timer run, and this keeps the
* first compensation from sampling a threshold that is still rising.
* Ten fingers keep the timer near 0.5 us, short enough that a compensation at
* ff_hot with lp set stays under 75 % of the half period, and still longer than
* the comparator's fall at ss_cold with lp set. The cascodes are 16/2 like the
* discharge cascodes, which carry about the same current.
xny1_1 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_2 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_3 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_4 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_5 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_6 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_7 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_8 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_9 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1_10 ny1 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1c idly1 ncas ny1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny2_1 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_2 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_3 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_4 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_5 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_6 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_7 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_8 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_9 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2_10 ny2 vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny2c idly2 ncas ny2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cascode bias, I_ref/8 each
* The long diodes run at 20 (PMOS) and 40 (NMOS) times the cascode current
* density, which leaves about 0.14 V across the PMOS mirror devices and 0.12 V
* across the NMOS ones. A 0.42 um width fails the ss model check at L = 20,
* hence 0.5.
xbn pcas rt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up
* A DC sense. xsp copies a quarter of the loop current and the xsn group,
* three units of the reference kind gated by rt, sinks it, so runb is low only
* while V(rt) is within about n*V_T*ln 3 of its working value (42 to 48 mV at
* the corners and crossings). That is 68 mV or more above the edge where a
* loop with ctl at vdd and its cascodes starved collapses. In that state pg
* follows rt and xsp holds runb high. While runb is high, xsu1 feeds ctl and
* xsu2 and xsu3 turn both cascode gates fully on. In the working state the
* start-up draws only xsp's copy, and its drives pass at most 4 pA.
xsp runb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 runb rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 runb rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 runb rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp runi runb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn runi runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick on a fast ramp
* On a ramp of a few microseconds pg follows vdd and the loop has no current
* for xsp to copy, so xsc lifts runb with the supply. A dead state held at
* full supply fires through leakage alone, within 75 ms at ss_cold.
xsc runb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Drives
* xsu1 is kept weak so the loop comes up under it without a large overshoot.
xsu1 ctl runi vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu2 pcas runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 ncas runi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fogtick_bias
