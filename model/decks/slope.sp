Ramp and hold slopes of side 1 and side 2 in the core, every leaf attached
.include @HEADER@
.include @NETLIST@
.include @DIR@/kit_cells.spice
.include @ROOT@/analog/fogtick_core.spice

* supply and static pins through 1 kohm
vsup vdd 0 pwl(0 0 10u @VDD@)
vlp lp_src 0 0
rlp lp_src lp 1k
vrefp ref_src 0 0
rrefp ref_src ref_pad 1k
.param code = @CODE@
vtin0 tin0_src 0 {@VDD@ * (floor(code / 1) - 2 * floor(code / 2))}
vtin1 tin1_src 0 {@VDD@ * (floor(code / 2) - 2 * floor(code / 4))}
vtin2 tin2_src 0 {@VDD@ * (floor(code / 4) - 2 * floor(code / 8))}
vtin3 tin3_src 0 {@VDD@ * (floor(code / 8) - 2 * floor(code / 16))}
vtin4 tin4_src 0 {@VDD@ * (floor(code / 16) - 2 * floor(code / 32))}
vtin5 tin5_src 0 {@VDD@ * (floor(code / 32) - 2 * floor(code / 64))}
vtin6 tin6_src 0 {@VDD@ * (floor(code / 64) - 2 * floor(code / 128))}
rtin0 tin0_src trim0 1k
rtin1 tin1_src trim1 1k
rtin2 tin2_src trim2 1k
rtin3 tin3_src trim3 1k
rtin4 tin4_src trim4 1k
rtin5 tin5_src trim5 1k
rtin6 tin6_src trim6 1k

* switch controls through 1 kohm with the 1 ns edges of the logic view's bridges
* Side 2 ramps first and hands the ramp current over to side 1 at 90 us, as
* the logic does. Slower edges overlap chg1 and chg2 and share charge between
* the ramps, which doubled the step at the start of the ramp. Side 2's ramp
* starts late enough to end just past V_comp, as in operation, because the
* charge that the mirror's output carries over to side 1 grows with the
* voltage that side 2 reached. Side 2 then runs its compensation during side
* 1's ramp, from a hold near V_comp and with the lengths given by the bench,
* because switching its precharge source moves V_ref and the ramp current for
* several microseconds. Its discharge slope and hold step are measured after
* the ramp, from a precharge above the ramp's range. Side 1's hold is
* precharged to near V_comp, so that its comparator ends the ramp in clock
* mode with the core's own inputs and load.
.param h = @VDD@
vclr clr_src 0 pwl(0 0 10u h 55u h 55.001u 0)
rclr1 clr_src clr1 1k
rclr2 clr_src clr2 1k
vpre1 pre1_src 0 pwl(0 0 56u 0 56.001u h @PRE1_OFF@ h {@PRE1_OFF@ + 1n} 0)
rpre1 pre1_src pre1 1k
vrst1 rst1_src 0 pwl(0 0 10u h 90u h 90.001u 0)
rrst1 rst1_src rst1 1k
vchg1 chg1_src 0 pwl(0 0 90u 0 90.001u h)
rchg1 chg1_src chg1 1k
rsel1 chg1_src sel1 1k
vdis1 dis1_src 0 0
rdis1 dis1_src dis1 1k
vpre2 pre2_src 0 pwl(@PRE2_PWL@ 112u 0 112.001u h 121u h 121.001u 0)
rpre2 pre2_src pre2 1k
vdis2 dis2_src 0 pwl(@DIS2_PWL@ 124u 0 124.001u h 140u h 140.001u 0)
rdis2 dis2_src dis2 1k
vrst2 rst2_src 0 pwl(0 0 10u h @CHG2_ON@ h {@CHG2_ON@ + 1n} 0 90u 0 90.001u h)
rrst2 rst2_src rst2 1k
vchg2 chg2_src 0 pwl(0 0 @CHG2_ON@ 0 {@CHG2_ON@ + 1n} h 90u h 90.001u 0)
rchg2 chg2_src chg2 1k
vlow low_src 0 0
rsel2 low_src sel2 1k
rext1 low_src ext1 1k
rext2 low_src ext2 1k

xcore vdd 0 lp ref_pad ref_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2 c1 c2 done1 done2 fogtick_core

* timestep marks
* A source that toggles every 10 ns around the ramp's start and around its
* crossing of side 1's hold keeps the step short there. At the 50 ns step the
* comparator's delay and the ramp's crossings moved by up to 15 ns from run to run.
vmark mark 0 pwl(@MARKS@)
rmark mark 0 1meg

* receiver loads
xlc1 c1 0 0 vdd vdd c1b sky130_fd_sc_hd__inv_1
xlc2 c2 0 0 vdd vdd c2b sky130_fd_sc_hd__inv_1
xld1 done1 0 0 vdd vdd done1b sky130_fd_sc_hd__inv_1
xld2 done2 0 0 vdd vdd done2b sky130_fd_sc_hd__inv_1
xlr ref_clk 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option temp = @TEMP@
save xcore.ramp1 xcore.cn1 xcore.cn2 xcore.chg1_i xcore.dis2_i xcore.rt c1 chg1
tran 20n @TSTOP@ 0 50n
let mid = @VDD@ / 2
meas tran start_s when v(xcore.chg1_i)=$&mid rise=1
meas tran low_s when v(xcore.ramp1)=@VLOW@ rise=1 td=90u
meas tran high_s when v(xcore.ramp1)=@VHIGH@ rise=1 td=90u
meas tran hold_a find v(xcore.cn2) at=130u
meas tran hold_b find v(xcore.cn2) at=139u
meas tran off_s when v(xcore.dis2_i)=$&mid fall=1 td=135u
meas tran hold_after find v(xcore.cn2) at=141u
meas tran vrt_ramp avg v(xcore.rt) from=90u to=105u
meas tran hold1 find v(xcore.cn1) at=89u
meas tran cross_s when v(xcore.ramp1)=$&hold1 rise=1 td=90u
meas tran clock_s when v(c1)=$&mid rise=1 td=$&cross_s
* In the runs at each condition: side 1's clock-mode fall at its ramp start,
* after resting high, and side 2's hold around the starts of its precharge and
* discharge. The first run leaves them out, because its side 1 rests low.
@STEP_MEASURES@
.endc
.end
