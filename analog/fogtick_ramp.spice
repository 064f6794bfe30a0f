* fogtick_ramp: ramp reset switches and three-way steering of the ramp current
.subckt fogtick_ramp vdd vss iramp chg1 chg2 rst1 rst2 ramp1 ramp2

* steering, the ramp source never stops
* minimum W keeps the channel charge near 1 fC, 0.3 mV on 3.5 pF
xs1 iramp chg1 ramp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 iramp chg2 ramp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp iramp park parkd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* parking diode, 0.47 V at 100 nA (tt), near V_thr so the source drain stays put
xdp parkd parkd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* park = chg1 nor chg2
xpn1 park1 chg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn2 park chg2 park1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn1 park chg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn2 park chg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset switches
* L = 0.5 holds off-state leakage far below the 100 nA ramp at ff_hot. Minimum W
* keeps the channel charge left on the ramp under 0.5 mV; a few kohm still
* empties 3.5 pF well inside the half period that the reset lasts.
xr1 ramp1 rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 ramp2 rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fogtick_ramp
