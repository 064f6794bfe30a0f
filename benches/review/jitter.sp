Period jitter estimate: .noise of the comparator at its trip point and of the ramp current
* ngspice's devices are silent in transient, so the jitter is estimated from
* two .noise runs and the sampled kT/C of the hold and ramp capacitors.

* The ramp and hold nodes carry about 3.65 pF once extracted, and a half
* period at 32.768 kHz is 15.26 us; both are typed into the control block.

* threshold, as the comparator sees it in compensation mode
ivt 0 vthr 100n
xmvt vthr vthr 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator held at its trip point
* A 1 Gohm and 1 F loop from the output to the - input sets the operating
* point at the balance and leaves the comparator open-loop above a few nHz.
vcmp vddc 0 {vdd}
ibias vddc bias 25n
vin inp vthr dc 0 ac 1
xcmp vddc 0 inp inn bias out fogtick_comparator
rloop out inn 1g
cloop inn 0 1
xinv out 0 0 vddc vddc outb sky130_fd_sc_hd__inv_1

* ramp current from the bias at code 54, into a ramp node held at 0.2 V
vsup vdd 0 {vdd}
vlp lp 0 0
xbias vdd 0 rt lp vthrb iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias
xtrim rt 0 t0 t1 t2 t3 t4 t5 t6 fogtick_trim
et0 t0 0 vdd 0 1
vt1 t1 0 0
vt2 t2 0 0
et3 t3 0 vdd 0 1
vt4 t4 0 0
vt5 t5 0 0
et6 t6 0 vdd 0 1
* At 1.4 V the operating point can settle with the bias off, because the
* start-up branch acts only in a transient, so rt is given a nodeset.
.nodeset v(rt)=0.45
vsense iramp ramp 0
vramp ramp 0 dc 0.2 ac 1
hsense isense 0 vsense 1

* next-stage loads, as in the start-up bench
xld1 idis1 idis1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 idis2 idis2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 ipre1 ipre1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ipre2 ipre2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 icmp1 icmp1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 icmp2 icmp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xly1 idly1 idly1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2 idly2 idly2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 0 vthrb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* vectors do not carry across plots, so each result goes to a variable
op
let i_ramp = i(vsense)
set i_ramp = "$&i_ramp"

* comparator gain at low frequency
ac dec 10 1 1g
let gain_dc = mag(v(out)[0])
set gain_dc = "$&gain_dc"

* comparator output noise over its own band, referred to the input
noise v(out) vin dec 20 1 1g
setplot noise2
let comparator_v = onoise_total / $gain_dc
set comparator_v = "$&comparator_v"

* ramp charge noise over one half period: S_i(f) through a T_half window
noise v(isense) vramp dec 20 1 1g
setplot noise3
let window = (sin(pi * frequency * 15.26e-6) / (pi * frequency))^2
let charge_density = onoise_spectrum^2 * window
let charge_rms = sqrt(integ(charge_density)[length(frequency) - 1])

* two comparator decisions and two sampled capacitors per half period
let i_ramp = $i_ramp
let slope = i_ramp / 3.65e-12
let comparator_v = $comparator_v
let ktc = 1.380649e-23 * 300.15 / 3.65e-12
let half_var = 2 * comparator_v^2 / slope^2 + 2 * ktc / slope^2 + (charge_rms / i_ramp)^2
let jitter_ns = sqrt(2 * half_var) * 1e9
let comparator_ns = sqrt(2) * comparator_v / slope * 1e9
let ktc_ns = sqrt(2 * ktc) / slope * 1e9
let ramp_ns = charge_rms / i_ramp * 1e9
let jitter_ppm = jitter_ns * 1e-9 / (2 * 15.26e-6) * 1e6
let i_ramp_na = i_ramp * 1e9
let comparator_uv = comparator_v * 1e6
echo "i_ramp_na = $&i_ramp_na"
echo "comparator_gain = $gain_dc"
echo "comparator_noise_uv = $&comparator_uv"
echo "comparator_half_ns = $&comparator_ns"
echo "ktc_half_ns = $&ktc_ns"
echo "ramp_half_ns = $&ramp_ns"
echo "period_jitter_ns = $&jitter_ns"
echo "period_jitter_ppm = $&jitter_ppm"
.endc
.end
