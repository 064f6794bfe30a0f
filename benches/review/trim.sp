Trim resistor: R at every code, carries and monotonicity
* rt is held at a V_ref-like 0.45 V; t_k takes the inverted code bit, as the core drives it

vrt rt 0 0.45
vcode code 0 0
xdut rt 0 t0 t1 t2 t3 t4 t5 t6 fogtick_trim

* inverted code bits at full swing
bt0 t0 0 v = {vdd} * (1 - (floor(v(code) / 1) - 2 * floor(v(code) / 2)))
bt1 t1 0 v = {vdd} * (1 - (floor(v(code) / 2) - 2 * floor(v(code) / 4)))
bt2 t2 0 v = {vdd} * (1 - (floor(v(code) / 4) - 2 * floor(v(code) / 8)))
bt3 t3 0 v = {vdd} * (1 - (floor(v(code) / 8) - 2 * floor(v(code) / 16)))
bt4 t4 0 v = {vdd} * (1 - (floor(v(code) / 16) - 2 * floor(v(code) / 32)))
bt5 t5 0 v = {vdd} * (1 - (floor(v(code) / 32) - 2 * floor(v(code) / 64)))
bt6 t6 0 v = {vdd} * (1 - (floor(v(code) / 64) - 2 * floor(v(code) / 128)))

.control
set num_threads=1
dc vcode 0.25 127.25 1
let rcode = 0.45 / (-i(vrt))

* step sizes in LSB of the end-point line
let lsb = (rcode[127] - rcode[0]) / 127
let step = (rcode[1,127] - rcode[0,126]) / lsb
let r0_mohm = rcode[0] / 1e6
let r54_mohm = rcode[54] / 1e6
let r64_mohm = rcode[64] / 1e6
let r127_mohm = rcode[127] / 1e6
let ratio_0 = rcode[0] / rcode[54]
let ratio_127 = rcode[127] / rcode[54]
let step_min_lsb = vecmin(step)
let step_max_lsb = vecmax(step)
let carry_7_8_lsb = step[7]
let carry_15_16_lsb = step[15]
let carry_31_32_lsb = step[31]
let carry_63_64_lsb = step[63]
let step_pct_max = 100 * vecmax(step * lsb / rcode[0,126])
echo "r0_mohm = $&r0_mohm"
echo "r54_mohm = $&r54_mohm"
echo "r64_mohm = $&r64_mohm"
echo "r127_mohm = $&r127_mohm"
echo "ratio_0 = $&ratio_0"
echo "ratio_127 = $&ratio_127"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "carry_7_8_lsb = $&carry_7_8_lsb"
echo "carry_15_16_lsb = $&carry_15_16_lsb"
echo "carry_31_32_lsb = $&carry_31_32_lsb"
echo "carry_63_64_lsb = $&carry_63_64_lsb"
echo "step_pct_max = $&step_pct_max"
.endc
.end
