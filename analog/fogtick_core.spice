* fogtick_core: analog leaves, kit drivers and receivers, estimated wire loads
.subckt fogtick_core vdd vss lp ref_pad ref_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2 c1 c2 done1 done2

* analog leaves
xbias vdd vss rt lp_i vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias
xtrim rt vss tb0 tb1 tb2 tb3 tb4 tb5 tb6 fogtick_trim
xramp vdd vss iramp chg1_i chg2_i rst1_i rst2_i ramp1 ramp2 fogtick_ramp
xsamp1 vdd vss vthr ramp1 ipre1 idis1 idly1 clr1_i pre1_i dis1_i sel1_i ext1_i cp1 cn1 tdone1 fogtick_sampler
xsamp2 vdd vss vthr ramp2 ipre2 idis2 idly2 clr2_i pre2_i dis2_i sel2_i ext2_i cp2 cn2 tdone2 fogtick_sampler
xcaps ramp1 ramp2 cn1 cn2 vss fogtick_capacitors
xcmp1 vdd vss cp1 cn1 icmp1 cout1 fogtick_comparator
xcmp2 vdd vss cp2 cn2 icmp2 cout2 fogtick_comparator

* control drivers
xbchg1 chg1 vss vss vdd vdd chg1_i sky130_fd_sc_hd__buf_1
xbchg2 chg2 vss vss vdd vdd chg2_i sky130_fd_sc_hd__buf_1
xbrst1 rst1 vss vss vdd vdd rst1_i sky130_fd_sc_hd__buf_1
xbrst2 rst2 vss vss vdd vdd rst2_i sky130_fd_sc_hd__buf_1
xbclr1 clr1 vss vss vdd vdd clr1_i sky130_fd_sc_hd__buf_1
xbclr2 clr2 vss vss vdd vdd clr2_i sky130_fd_sc_hd__buf_1
xbpre1 pre1 vss vss vdd vdd pre1_i sky130_fd_sc_hd__buf_1
xbpre2 pre2 vss vss vdd vdd pre2_i sky130_fd_sc_hd__buf_1
xbdis1 dis1 vss vss vdd vdd dis1_i sky130_fd_sc_hd__buf_1
xbdis2 dis2 vss vss vdd vdd dis2_i sky130_fd_sc_hd__buf_1
xbsel1 sel1 vss vss vdd vdd sel1_i sky130_fd_sc_hd__buf_1
xbsel2 sel2 vss vss vdd vdd sel2_i sky130_fd_sc_hd__buf_1
xbext1 ext1 vss vss vdd vdd ext1_i sky130_fd_sc_hd__buf_1
xbext2 ext2 vss vss vdd vdd ext2_i sky130_fd_sc_hd__buf_1
xblp lp vss vss vdd vdd lp_i sky130_fd_sc_hd__buf_1

* trim drivers, inverting because a set bit opens its bypass switch
xit0 trim0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xit1 trim1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xit2 trim2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xit3 trim3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xit4 trim4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xit5 trim5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
xit6 trim6 vss vss vdd vdd tb6 sky130_fd_sc_hd__inv_1

* receivers
xic1 cout1 vss vss vdd vdd cout1_b sky130_fd_sc_hd__inv_1
xic1b cout1_b vss vss vdd vdd c1 sky130_fd_sc_hd__inv_1
xic2 cout2 vss vss vdd vdd cout2_b sky130_fd_sc_hd__inv_1
xic2b cout2_b vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1
xbd1 tdone1 vss vss vdd vdd done1 sky130_fd_sc_hd__buf_1
xbd2 tdone2 vss vss vdd vdd done2 sky130_fd_sc_hd__buf_1
xiref ref_pad vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_1
xirefb ref_b vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_1

* estimated wire loads, about 0.1 fF/um of metal between blocks
cwrt rt vss 10f
cwvthr vthr vss 25f
cwiramp iramp vss 10f
cwramp1 ramp1 vss 10f
cwramp2 ramp2 vss 10f
cwidis1 idis1 vss 8f
cwidis2 idis2 vss 8f
cwipre1 ipre1 vss 8f
cwipre2 ipre2 vss 8f
cwidly1 idly1 vss 10f
cwidly2 idly2 vss 10f
cwicmp1 icmp1 vss 8f
cwicmp2 icmp2 vss 8f
cwcp1 cp1 vss 5f
cwcn1 cn1 vss 5f
cwcp2 cp2 vss 5f
cwcn2 cn2 vss 5f
cwco1 cout1 vss 3f
cwco2 cout2 vss 3f
cwchg1 chg1_i vss 5f
cwchg2 chg2_i vss 5f
cwrst1 rst1_i vss 5f
cwrst2 rst2_i vss 5f
cwclr1 clr1_i vss 5f
cwclr2 clr2_i vss 5f
cwpre1 pre1_i vss 5f
cwpre2 pre2_i vss 5f
cwdis1 dis1_i vss 5f
cwdis2 dis2_i vss 5f
cwsel1 sel1_i vss 5f
cwsel2 sel2_i vss 5f
cwext1 ext1_i vss 5f
cwext2 ext2_i vss 5f
cwtd1 tdone1 vss 3f
cwtd2 tdone2 vss 3f
.ends fogtick_core
