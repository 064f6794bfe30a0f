* fogtick_comparator: two-stage continuous-time comparator, out high when inp > inn

.subckt fogtick_comparator vdd vss inp inn ibias out

* bias diode, one 25 nA unit, L=4 for mirror matching
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, four units (100 nA)
xmt1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* W/L = 20 keeps Vgs near 0.27 V at ff and 70 C, so the tail still has about
* 0.1 V at a 0.35 V common mode. Wider pairs only add capacitance on x.
xm1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
* LVT for a small Vsg (0.2 to 0.5 V), because the rising-edge delay is mostly
* the time the pair takes to pull x that far down from vdd.
xm3 d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 x d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* xm5 is a copy of the load device, so it carries the 50 nA sink when x sits at
* the balance point. A shorter xm5 trips early and breaks at ff.
xm5 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink, two units (50 nA)
* The falling edge is this sink alone (about 140 ns), so the inverter that
* follows draws some crossbar current at a high supply.
xms1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fogtick_comparator
