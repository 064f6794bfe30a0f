* fogtick_sampler: hold-node clear, precharge and discharge switches, input selector and precharge timer
.subckt fogtick_sampler vdd vss vthr ramp ipre idis idly clr pre dis sel ext cp cn done

* clear to vss
* L = 0.5 keeps leakage off the held V_comp at ff_hot
xclr cn clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge transmission gate from ipre
* the hold node climbs to about V_thr + 0.3 V, past where an NMOS alone stops at 1.4 V
xpren ipre pre cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprep ipre preb cn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discharge into idis
* L = 0.3 trades leakage against 0.2 mV of channel charge left on cn at turn-off
xdis cn dis idis vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator + input, ramp in clock mode and V_thr in compensation mode
xselr ramp sel cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselt vthr selb cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local inverters
xip1 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge timer
* x is held at vdd while ext is low, then idly (about I_ref) empties it
* a 2 um MIM square plus the starved gates puts the timer between the slowest
* comparator fall and the length that keeps a compensation under 75 % of a half period
xtr x ext vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts x ext idly vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct1 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* timer sink parking
* The sink draws from vdd while ext is low, so its drain stays up and the
* timer starts without sharing charge with it.
xtk idly ext vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starved first inverter
* L = 2 holds the crowbar current to a few hundred nA while x crosses mid-rail slowly
xtp1 y1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn1 y1 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp3 done y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn3 done y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fogtick_sampler
