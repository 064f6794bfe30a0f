Resistor temperature coefficients: res_high_po and res_generic_po as drawn in the trim resistor, 0 to 70 C
* each body is held at 0.45 V, about V_ref, with its substrate terminal on ground

vhigh high 0 0.45
xhigh high 0 0 sky130_fd_pr__res_high_po_0p35 l=725.79
vgeneric generic 0 0.45
xgeneric generic 0 sky130_fd_pr__res_generic_po w=0.33 l=147.2

.control
set num_threads=1
dc temp 0 70 1
let r_high = 0.45 / (-i(vhigh))
let r_generic = 0.45 / (-i(vgeneric))

* R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2) through 0, 27 and 70 C
let high_0 = r_high[0] / r_high[27] - 1
let high_70 = r_high[70] / r_high[27] - 1
let generic_0 = r_generic[0] / r_generic[27] - 1
let generic_70 = r_generic[70] / r_generic[27] - 1
let high_tc2 = (high_70 / 43 + high_0 / 27) / 70
let high_tc1 = high_70 / 43 - high_tc2 * 43
let generic_tc2 = (generic_70 / 43 + generic_0 / 27) / 70
let generic_tc1 = generic_70 / 43 - generic_tc2 * 43

let high_tc1_ppm = high_tc1 * 1e6
let high_tc2_ppm = high_tc2 * 1e6
let generic_tc1_ppm = generic_tc1 * 1e6
let generic_tc2_ppm = generic_tc2 * 1e6
let high_r27_kohm = r_high[27] / 1e3
let generic_r27_kohm = r_generic[27] / 1e3
echo "high_r27_kohm = $&high_r27_kohm"
echo "high_tc1_ppm_per_k = $&high_tc1_ppm"
echo "high_tc2_ppm_per_k2 = $&high_tc2_ppm"
echo "generic_r27_kohm = $&generic_r27_kohm"
echo "generic_tc1_ppm_per_k = $&generic_tc1_ppm"
echo "generic_tc2_ppm_per_k2 = $&generic_tc2_ppm"
.endc
.end
