# fogtick_comparator layout, drawn from the kit's device generators

load fogtick_comparator

# Units are in um. Every device is one finger with its source on the left and
# its drain on the right, so all gates and all currents point the same way.

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc track {y x0 x1} {
    rect metal2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# m3 riser joining two m2 tracks
proc riser {x y0 y1} {
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via2 $x $y0
    via2 $x $y1
}

# m1 stub from a terminal to a track. A stub that ends on a tap strip is
# already on its m1 and takes no via.
proc stub {x yterm ytrack} {
    global tap
    set y0 [expr {min($yterm, $ytrack)}]
    set y1 [expr {max($yterm, $ytrack)}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    if {![info exists tap($ytrack)]} {
        via1 $x $ytrack
    }
}

# Substrate or well tap strip: diffusion, contacts, li and m1 along x
proc tapstrip {kind x0 x1 y} {
    global tap
    set tap($y) $kind
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x1 - 0.2}] [expr {$y + 0.13}]
    rect locali [expr {$x0 + 0.15}] [expr {$y - 0.21}] [expr {$x1 - 0.15}] [expr {$y + 0.21}]
    rect viali [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x1 - 0.2}] [expr {$y + 0.13}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
}

# Place one row of single-finger devices, gate k centred at x0 + k * pitch and
# every diffusion starting at y. Each unit is {name contact}, where contact is
# top or bottom for the gate contact, and a name of "" makes a dummy. The
# offsets below are the generator's own geometry for one finger.
proc row {device w l x0 y pitch units args} {
    global unit dummies
    set pfet [string match *pfet* $device]
    set index 0
    foreach entry $units {
        lassign $entry name contact
        set instance $name
        if {$name eq ""} {
            set instance xmd[incr dummies]
        }
        set center [expr {$x0 + $index * $pitch}]
        set halfwidth [expr {$l / 2.0 + ($pfet ? 0.47 : 0.29)}]
        if {$contact eq "top"} {
            set below [expr {$pfet ? 0.31 : 0.13}]
            set pad [expr {$y + $w + ($pfet ? 0.32 : 0.275)}]
        } else {
            set below [expr {$pfet ? 0.5 : 0.44}]
            set pad [expr {$y - ($pfet ? 0.32 : 0.275)}]
        }
        box [format %.3fum [expr {$center - $halfwidth}]] [format %.3fum [expr {$y - $below}]] \
            [format %.3fum [expr {$center - $halfwidth}]] [format %.3fum [expr {$y - $below}]]
        magic::gencell sky130::$device $instance w $w l $l nf 1 guard 0 \
            topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] {*}$args

        set unit($index,source) [expr {$center - $l / 2.0 - 0.145}]
        set unit($index,drain) [expr {$center + $l / 2.0 + 0.145}]
        set unit($index,gate) $center
        set unit($index,middle) [expr {$y + $w / 2.0}]
        set unit($index,pad) $pad

        # Dummy: gate, source and drain joined on m1 from the gate contact to
        # the middle, where the diffusion contacts are when their cover is low
        if {$name eq ""} {
            set middle $unit($index,middle)
            rect metal1 [expr {$unit($index,source) - 0.115}] [expr {min($middle, $pad - 0.115)}] \
                [expr {$unit($index,drain) + 0.115}] [expr {max($middle, $pad + 0.115)}]
        }
        incr index
    }
}

# Wire the row just placed: each unit's source, drain and gate to the height
# of its track or tap, or "" for none
proc wire {sources drains gates} {
    global unit
    set index 0
    foreach source $sources drain $drains gate $gates {
        if {$source ne ""} {
            stub $unit($index,source) $unit($index,middle) $source
        }
        if {$drain ne ""} {
            stub $unit($index,drain) $unit($index,middle) $drain
        }
        if {$gate ne ""} {
            stub $unit($index,gate) $unit($index,pad) $gate
        }
        incr index
    }
}

proc tag {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2 0 0 0 c $layer
}

proc pin {name index layer x y} {
    tag $name $layer $x $y
    port make $index
}

set dummies 0

# Heights of taps, tracks and diffusions, bottom to top
set tap_low        0.3
set ibias_low      0.95
set out_low        1.6
set tail_low       2.6
set bias_row       3.13
set ibias_gate     5.0
set tap_middle     5.8
set inn            6.6
set inp            7.3
set pair_row       8.19
set tail           13.7
set x              14.8
set d              15.5
set vdd            16.2
set mirror_row     16.9
set d_gate         18.9
set out_high       19.6
set tap_high       20.4

# Columns: the L=4 row at a 5 um pitch, the pair and mirror rows on one
# 1.9 um grid whose drains line up, so that x and d run straight up
set middle    22.29
set slot      1.9
set first     [expr {$middle - 3.5 * $slot}]
set last      [expr {$middle + 3.5 * $slot}]
set right     [expr {$last + 1.3}]

# Taps, and the m1 spine that joins the two substrate taps
tapstrip p -1.0 45.6 $tap_low
tapstrip p -1.0 [expr {$last + 1.0}] $tap_middle
tapstrip n [expr {$first - 1.0}] [expr {$right + 0.3}] $tap_high
rect metal1 -0.9 $tap_low -0.5 $tap_middle
rect nwell [expr {$first - 1.3}] 16.4 [expr {$right + 0.6}] 21.0

# Bias, tail and sink units, L=4, symmetric about the bias diode
row sky130_fd_pr__nfet_01v8 1 4 2.29 $bias_row 5.0 [list {"" top} {xmt1 top} {xmt2 top} \
    {xms1 top} {xmb top} {xms2 top} {xmt3 top} {xmt4 top} {"" top}]
wire [lrepeat 9 $tap_low] \
    [list {} $tail_low $tail_low $out_low $ibias_low $out_low $tail_low $tail_low {}] \
    [list {} $ibias_gate $ibias_gate $ibias_gate $ibias_gate $ibias_gate $ibias_gate $ibias_gate {}]
track $tail_low 9.2 39.7
track $out_low 19.2 29.8
track $ibias_low 23.3 24.8
track $ibias_gate 2.0 37.6
riser 23.6 $ibias_low $ibias_gate

# Input pair, xm1 and xm2 common-centroid under the mirror. The rising delay
# scales with the capacitance on x, so the diffusion contacts cover only a
# fifth of each finger, which is plenty at 50 nA, and keep the drain metal short.
row sky130_fd_pr__nfet_01v8_lvt 5 0.5 [expr {$first + 1.9 + 0.25}] $pair_row $slot \
    {{"" bottom} {xm1a bottom} {xm2a bottom} {xm2b bottom} {xm1b bottom} {"" bottom}} \
    diffcov 20 viasrc 20 viadrn 20
wire [list {} $tail $tail $tail $tail {}] \
    [list {} $x $d $d $x {}] \
    [list $tap_middle $inp $inn $inn $inp $tap_middle]
track $tail [expr {$first + 3.4}] [expr {$last - 2.0}]
track $inp [expr {$first + 3.5}] [expr {$last - 3.2}]
track $inn [expr {$first + 3.5}] [expr {$last - 3.2}]
riser $middle $tail_low $tail

# Mirror xm4 xm3 xm3 xm4 over the pair, second stage xm5 outside it with its
# gate contact facing x
row sky130_fd_pr__pfet_01v8_lvt 1 1 $first $mirror_row $slot \
    {{"" top} {xm5a bottom} {xm4a top} {xm3a top} {xm3b top} {xm4b top} {xm5b bottom} {"" top}}
wire [list {} $tap_high $vdd $vdd $vdd $vdd $tap_high {}] \
    [list {} $out_high $x $d $d $x $out_high {}] \
    [list $tap_high $x $d_gate $d_gate $d_gate $d_gate $x $tap_high]
track $x [expr {$first + 1.7}] [expr {$last - 1.7}]
track $d [expr {$first + 6.2}] [expr {$last - 4.8}]
track $vdd [expr {$first + 3.0}] [expr {$right + 0.2}]
track $d_gate [expr {$first + 3.5}] [expr {$last - 3.5}]
track $out_high [expr {$first + 2.3}] [expr {$last - 1.0}]
riser $middle $d $d_gate
riser [expr {$last - 1.3}] $out_low $out_high
stub $right $tap_high $vdd

pin vdd 1 metal1 $right 17.5
pin vss 2 metal1 -0.7 3.0
pin inp 3 metal2 [expr {$first + 3.6}] $inp
pin inn 4 metal2 [expr {$first + 3.6}] $inn
pin ibias 5 metal2 2.2 $ibias_gate
pin out 6 metal2 19.3 $out_low
tag x metal2 $middle $x
tag d metal2 [expr {$middle + 1.2}] $d
tag tail metal2 [expr {$middle + 1.0}] $tail

select top cell
file mkdir build/layout
gds write build/layout/fogtick_comparator.gds
quit -noprompt
