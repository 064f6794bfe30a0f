* fogtick_bias after supply ramps of 1 us to 1 s and after dips, trim resistor at code 54

.option method=gear
.csparam vdd_final={vdd}
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
vlp lp vss 0
vblk vdd vddb 0

xbias vddb vss rtb lp vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias
vref rtb rt 0

* Pushes into the loop's high-impedance node, 20 nA for 2 us each way
ipush_up vss xbias.ctl pulse(0 20n 1 10n 10n 2u 10)
ipush_down vss xbias.ctl pulse(0 -20n 1 10n 10n 2u 10)

* Trim at code 54, each t pin takes the inverted bit
xtrim rt vss t0 t1 t2 t3 t4 t5 t6 fogtick_trim
et0 t0 vss vdd vss 1
vt1 t1 vss 0
vt2 t2 vss 0
et3 t3 vss vdd vss 1
vt4 t4 vss 0
vt5 t5 vss 0
et6 t6 vss vdd vss 1

* Next-stage loads
xlr iramp iramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1 idis1 idis1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 idis2 idis2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 ipre1 ipre1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ipre2 ipre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 icmp1 icmp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 icmp2 icmp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xly1 idly1 idly1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xly2 idly2 idly2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 vss vthr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vref#branch

* Cases: the 10 us ramp that the others are read against, ramps of 1 us to
* 1 s from 0 V, then a 100 us dip to 0.6 V and a 1 s slide to 1.0 V and back,
* each after a 10 us ramp. up is when the supply is back at vdd. The largest
* step is about a thousandth of the slowest edge, at least 1 us.
let vdd_v = vdd_final
compose ramp values 10e-6 1e-6 1e-3 10e-3 100e-3 1 10e-6 10e-6
compose up values 10e-6 1e-6 1e-3 10e-3 100e-3 1 611e-6 2.0001
compose dip_low values 0 0 0 0 0 0 0.6 1.0
compose step_max values 1e-6 1e-6 1e-6 10e-6 100e-6 1e-3 1e-6 1e-3
let iref_ref = 0
let dev_worst = 0

let k = 0
while k < 8
  let tr = ramp[k]
  let vlow = dip_low[k]
  if k < 6
    alter @vsup[pwl] = [ 0 0 $&tr $&vdd_v ]
  end
  if k = 6
    alter @vsup[pwl] = [ 0 0 10u $&vdd_v 500u $&vdd_v 505u $&vlow 605u $&vlow 611u $&vdd_v ]
  end
  if k = 7
    alter @vsup[pwl] = [ 0 0 10u $&vdd_v 100u $&vdd_v 1.0001 $&vlow 2.0001 $&vdd_v ]
  end

  * Settled 1 ms after the supply is up, pushed up then and down 3 ms later,
  * and read just before each push and 3 ms after the second, as drawn from
  * the output pin into rt
  let p1 = up[k] + 1m
  let p2 = up[k] + 4m
  let p3 = up[k] + 7m
  let stop = p3 + 10u
  alter @ipush_up[pulse] = [ 0 20n $&p1 10n 10n 2u 10 ]
  alter @ipush_down[pulse] = [ 0 -20n $&p2 10n 10n 2u 10 ]
  let tmax = step_max[k]
  tran 1u $&stop 0 $&tmax

  meas tran i_settled find i(vref) at=$&p1
  meas tran i_after_up find i(vref) at=$&p2
  meas tran i_after_down find i(vref) at=$&p3
  set i1 = "$&i_settled"
  set i2 = "$&i_after_up"
  set i3 = "$&i_after_down"
  destroy all

  * A reading that failed leaves the case at 100 %
  let dev = 100
  let dev_up = 100
  let dev_down = 100
  if k = 0
    let iref_ref = $i1
    let iref_ref_na = abs(iref_ref) * 1e9
    echo "iref_ref_na = $&iref_ref_na"
  end
  let dev = 100 * abs($i1 / iref_ref - 1)
  let dev_up = 100 * abs($i2 / iref_ref - 1)
  let dev_down = 100 * abs($i3 / iref_ref - 1)
  if dev_up gt dev
    let dev = dev_up
  end
  if dev_down gt dev
    let dev = dev_down
  end
  let upk = up[k]
  echo "case $&k, supply up at $&upk s: I_ref $i1, $i2 and $i3 A, worst $&dev %"
  if dev gt dev_worst
    let dev_worst = dev
  end
  let k = k + 1
end

echo "iref_dev_pct = $&dev_worst"
.endc
.end
