* fogtick_capacitors: ramp and hold capacitors, one common-centroid array of equal MIM units
.subckt fogtick_capacitors ramp1 ramp2 cn1 cn2 vss

* 3.5 pF each at typical, two 29.5 um squares
* Ramp and hold share one unit so that the discharge slope idis/C_hold tracks
* the ramp slope iramp/C_ramp, which the delay cancellation needs to about 2 %.
xra ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xrb ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xsa ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xsb ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xha cn1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xhb cn1 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xka cn2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xkb cn2 vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
.ends fogtick_capacitors
