* Whole-circuit pins for the supply bench: full supply from the start, reset low in the operating point
* Benches set code, load, ref_on, lp_on and release, and include one of the logic views after this file.

* supply, at full voltage in the operating point
vvdd vdd 0 {vdd}

* reset low in the operating point, released through a 1 kohm pin
vrst rst_src 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
rrst rst_src rst_n 1k

* static pins
vload load_src 0 {vdd * load}
rload load_src trim_load 1k
vlp lp_src 0 {vdd * lp_on}
rlp lp_src lp 1k
vtin0 tin0_src 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtin1 tin1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtin2 tin2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtin3 tin3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtin4 tin4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtin5 tin5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vtin6 tin6_src 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rtin0 tin0_src trim_in0 1k
rtin1 tin1_src trim_in1 1k
rtin2 tin2_src trim_in2 1k
rtin3 tin3_src trim_in3 1k
rtin4 tin4_src trim_in4 1k
rtin5 tin5_src trim_in5 1k
rtin6 tin6_src trim_in6 1k

* radio reference, held low
vref ref_src 0 {vdd * ref_on}
rref ref_src ref_pad 1k

* analog core
.include $ROOT/analog/fogtick_core.spice
xcore vdd 0 lp ref_pad ref_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ chg1 chg2 rst1 rst2 clr1 clr2 pre1 pre2 dis1 dis2 sel1 sel2 ext1 ext2 c1 c2 done1 done2 fogtick_core

* threshold for measurements
vhalf half 0 {vdd / 2}
