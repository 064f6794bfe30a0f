* capacitor_ratio: hold to ramp capacitance of each side, extracted array

* every node driven with the same AC voltage, so the couplings between them carry no current
vramp1 ramp1 0 dc 0 ac 1
vramp2 ramp2 0 dc 0 ac 1
vcn1 cn1 0 dc 0 ac 1
vcn2 cn2 0 dc 0 ac 1
xdut ramp1 ramp2 cn1 cn2 0 fogtick_capacitors

.control
set num_threads=1
ac lin 1 1meg 1meg

* capacitance of each node in pF
let scale = 1e12/(2*pi*1e6)
let ramp1_pf = -imag(i(vramp1))*scale
let ramp2_pf = -imag(i(vramp2))*scale
let cn1_pf = -imag(i(vcn1))*scale
let cn2_pf = -imag(i(vcn2))*scale
echo "ramp1_pf = $&ramp1_pf"
echo "ramp2_pf = $&ramp2_pf"
echo "cn1_pf = $&cn1_pf"
echo "cn2_pf = $&cn2_pf"

* signed error of the worse side
let side1 = 100*(cn1_pf/ramp1_pf - 1)
let side2 = 100*(cn2_pf/ramp2_pf - 1)
let worse = side1
if abs(side2) > abs(side1)
  let worse = side2
end
echo "side1_err_pct = $&side1"
echo "side2_err_pct = $&side2"
echo "ratio_err_pct = $&worse"
.endc
.end
