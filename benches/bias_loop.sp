* fogtick_bias loop phase margin, trim resistor at code 54

vsup vdd 0 {vdd}
vgnd vss 0 0
vlp lp vss 0

xbias vdd vss rt lp vthr iramp idis1 idis2 ipre1 ipre2 icmp1 icmp2 idly1 idly2 fogtick_bias

* Trim at code 54, each t pin takes the inverted bit
xtrim rt vss t0 t1 t2 t3 t4 t5 t6 fogtick_trim
vt0 t0 vss {vdd}
vt1 t1 vss 0
vt2 t2 vss 0
vt3 t3 vss {vdd}
vt4 t4 vss 0
vt5 t5 vss 0
vt6 t6 vss {vdd}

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

* Loop broken at ctl by Blackman's driving-point method: T = Z_open/Z_closed - 1
* The loop leaves ctl only through the gate of xfol and comes back only as
* current into ctl, so no series element is needed. Z_open is taken with the
* outputs of xfol (rt and the mirror gate pg) held at AC ground by 1 F, which
* leaves the DC point alone. The operating point is steered by a nodeset, and
* the margin is printed only when the loop there is the working one: at least
* 40 dB of loop gain at 10 Hz, with ctl at least 0.2 V below vdd.
.nodeset v(rt)=0.5 v(xbias.ctl)=0.9 v(xbias.pg)={vdd-0.5} v(xbias.pcas)={vdd-0.6}
+ v(xbias.ncas)=0.58 v(xbias.runb)=0 v(xbias.runi)={vdd}
.csparam vdd_pin={vdd}
iprobe vss xbias.ctl dc 0 ac 1
choldr rt vss 1e-30
choldp xbias.pg vdd 1e-30

.control
set num_threads=1
op
let alive = v(rt)
let ctl_below_vdd = vdd_pin - v(xbias.ctl)
ac dec 40 10 100meg
let zclosed = v(xbias.ctl)
alter choldr 1
alter choldp 1
ac dec 40 10 100meg
let zopen = v(xbias.ctl)
let loop = zopen / ac1.zclosed - 1
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)

* First fall of the loop gain through 0 dB, linear in dB between samples
let k = 1
let found = 0
let count = length(gain_db)
while k < count
  if found = 0
    if gain_db[k] le 0
      let frac = gain_db[k-1] / (gain_db[k-1] - gain_db[k])
      let phase_at_unity = phase[k-1] + frac * (phase[k] - phase[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
let gain_10hz_db = gain_db[0]
print op1.alive op1.ctl_below_vdd gain_10hz_db
if op1.alive gt 0.2
  if op1.ctl_below_vdd ge 0.2
    if gain_10hz_db ge 40
      if found = 1
        let phase_margin_deg = 180 + phase_at_unity
        print phase_margin_deg
      end
    else
      echo loop gain at 10 Hz is below 40 dB so this is not the working loop
    end
  else
    echo ctl is within 0.2 V of vdd so this is not the working loop
  end
else
  echo bias operating point is the zero-current state
end
.endc
.end
