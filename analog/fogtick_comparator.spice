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
* Each side is two 5 um fingers, drawn common-centroid as xm1 xm2 xm2 xm1.
xm1a x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1b x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2a d inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2b d inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load
* LVT for a small Vsg (0.2 to 0.5 V), because the rising-edge delay is mostly
* the time the pair takes to pull x that far down from vdd.
* Two 1 um fingers each, drawn as xm4 xm3 xm3 xm4 over the pair.
xm3a d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a x d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b x d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* xm5 is a copy of the load device, so it carries the 50 nA sink when x sits at
* the balance point. A shorter xm5 trips early and breaks at ff.
* Its two fingers sit on either side of the mirror.
xm5a out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5b out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, two units (50 nA)
* The falling edge is this sink alone (about 140 ns), so the inverter that
* follows draws some crossbar current at a high supply.
xms1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies at both ends of each row, every terminal on its rail
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fogtick_comparator
