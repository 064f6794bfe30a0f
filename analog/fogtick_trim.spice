* fogtick_trim: 7-bit trimmed reference resistor, R = R_t*(0.62 + 0.00709*code), R_t = 4.7 Mohm
.subckt fogtick_trim rt vss t0 t1 t2 t3 t4 t5 t6

* fixed part, 87.5 LSB (LSB = 33.3 kohm)
* res_generic_po stays in series with the high_po string; its +892 ppm/K is part of what V_thr/V_ref cancels
xrg rt nf0 sky130_fd_pr__res_generic_po w=0.33 l=147.2
* 4 x 723.1 kohm of high_po, sheet 995 ohm/um at w=0.35 plus 964 ohm of heads
xrf0 nf0 nf1 vss sky130_fd_pr__res_high_po_0p35 l=725.79
xrf1 nf1 nf2 vss sky130_fd_pr__res_high_po_0p35 l=725.79
xrf2 nf2 nf3 vss sky130_fd_pr__res_high_po_0p35 l=725.79
xrf3 nf3 n6 vss sky130_fd_pr__res_high_po_0p35 l=725.79

* switched segments, all high_po so that every carry is one material
* segment k is 2^k LSB, head included; its switch shorts it when bit k is low
xr6 n6 n5 vss sky130_fd_pr__res_high_po_0p35 l=2141.40
xr5 n5 n4 vss sky130_fd_pr__res_high_po_0p35 l=1070.21
xr4 n4 n3 vss sky130_fd_pr__res_high_po_0p35 l=534.62
xr3 n3 n2 vss sky130_fd_pr__res_high_po_0p35 l=266.83
xr2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=132.93
xr1 n1 n0 vss sky130_fd_pr__res_high_po_0p35 l=65.98
xr0 n0 vss vss sky130_fd_pr__res_high_po_0p35 l=32.51

* bypass switches, at most 0.18 V off ground
* t_k carries the inverted code bit from an inverter in the level above, so a set bit opens the switch
* W = 2 gives about 0.4 kohm on, under 2 % of an LSB; L = 0.15 because leakage here only adds to a 100 nA branch
xs6 n6 t6 n5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 n5 t5 n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 n4 t4 n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 n3 t3 n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 n2 t2 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 n1 t1 n0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0 n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fogtick_trim
