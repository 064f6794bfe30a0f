# fogtick_sampler: hold-node switches, input selector and precharge timer

# device kinds: generator, w, l, then the cell as drawn with one gate contact
# (ring on the cell edge): width, height, left and right source/drain centre,
# gate contact centre and the gate contact edge away from the diffusion
array set kinds {
    nswitch {nfet 0.42 0.15 1.58 1.68 0.57 1.01 0.79 1.285}
    ndis    {nfet 0.42 0.3 1.73 1.68 0.57 1.16 0.865 1.285}
    nlong   {nfet 0.42 0.5 1.93 1.68 0.57 1.36 0.965 1.285}
    nstarve {nfet 0.42 2 3.43 1.68 0.57 2.86 1.715 1.285}
    pswitch {pfet 0.42 0.15 1.58 1.73 0.57 1.01 0.79 1.33}
    plong   {pfet 0.42 0.5 1.93 1.73 0.57 1.36 0.965 1.33}
    pstarve {pfet 0.42 2 3.43 1.73 0.57 2.86 1.715 1.33}
}

# Rows of abutting devices: ring net, gap after the row, then name, kind, left
# terminal, gate, right terminal. The hold-node switches sit together at the
# left, with the precharge PMOS first in its row, so that cn stays a few um
# long and no timer or inverter net runs beside it. The timer NMOS make the
# last row, and the timer PMOS are stacked over them, column by column.
set rows {
    {vss 2.5 {
        xselt nswitch vthr selb cp
        xselr nswitch cp sel ramp
        xdis ndis idis dis cn
        xclr nlong cn clr vss
        xpren nlong cn pre ipre
    }}
    {vdd 2.5 {
        xprep plong cn preb ipre
        xip1 pswitch vdd pre preb
        xip2 pswitch vdd sel selb
    }}
    {vss 1.0 {
        xin1 nswitch vss pre preb
        xin2 nswitch vss sel selb
    }}
    {vss 0 {
        xts nlong idly ext x
        xtn1 nstarve vss x y1
        xtn2 nswitch vss y1 y2
        xtn3 nswitch vss y2 done
    }}
}

# Timer devices alternate between upright and upside down, stage by stage, so
# that ext, y1 and done stay on the tracks between the rows, each stage's two
# gates or two drains lining up in one column.
set upside_down {xtk xtr xtn1 xtp2 xtn3}
set stacked {
    xtk pswitch vdd ext idly
    xtr pswitch vdd ext x
    xtp1 pstarve vdd x y1
    xtp2 pswitch vdd y1 y2
    xtp3 pswitch vdd y2 done
}
set stacked_y 4.3

# m2 levels on three sides: below the rows (bottom), between the rows and the
# stacked PMOS (gate), and above those (upper). Level 0 is next to the
# devices, and nets on one level must not overlap. vss on bottom level 1 runs
# the whole length and shields cn from the nets further down.
set levels(bottom) {
    vthr 0 ramp 0 cn 0 vdd 0 idly 0 y2 0
    vss 1
    cp 2 idis 2 ipre 2 x 2
    preb 3 selb 4
}
set levels(gate) {
    dis 0 clr 0 y1 0 done 0
    preb 1 ext 1 sel 2 selb 3 pre 4
}
set levels(upper) {vdd 0 idly 0 x 0 y2 0}
set bases(bottom) -0.6
set bases(gate) 2.85
set bases(upper) [expr {$stacked_y + 1.73 + 0.6}]

set ports {vdd vss vthr ramp ipre idis idly clr pre dis sel ext cp cn done}
set track_width 0.4
set track_pitch 0.7
set end_margin 0.3
set drop 0.23
set via 0.32

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 from a terminal at (x, y) to a track, with a via1 on the track
proc drop_to {x y track_y} {
    global drop via
    set half [expr {$drop / 2.0}]
    set ends [lsort -real [list $y $track_y]]
    rect m1 [expr {$x - $half}] [lindex $ends 0] [expr {$x + $half}] [lindex $ends 1]
    square via1 $x $track_y $via
}

# m1 from a terminal at (x, y) straight onto the guard ring at ring_y
proc tie_to {x y ring_y} {
    set ends [lsort -real [list $y $ring_y]]
    rect m1 [expr {$x - 0.115}] [expr {[lindex $ends 0] - 0.145}] [expr {$x + 0.115}] [expr {[lindex $ends 1] + 0.145}]
    square mcon $x $ring_y 0.17
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

# m3 pad with a via3 at (x, y) and a via2 at (x + side * 0.5, y)
proc island {x y side} {
    rect m3 [expr {min($x, $x + $side * 0.5) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($x, $x + $side * 0.5) + 0.2}] [expr {$y + 0.2}]
    square via3 $x $y 0.32
    via2 [expr {$x + $side * 0.5}] $y
}

# every x where a net meets its track on one side
proc reach {side net x} {
    global reaches
    lappend reaches($side,$net) $x
}

proc track_y {side net} {
    global level bases track_pitch track_width
    set step [expr {$level($side,$net) * $track_pitch + $track_width / 2.0}]
    if {$side eq "bottom"} {
        return [expr {$bases($side) - $step}]
    }
    return [expr {$bases($side) + $step}]
}

# Place one row of abutting devices from (x, y), with its outer tracks on
# one side (bottom or upper) and the gate side on the other. Each device
# faces its gate contact to the gate side unless it is drawn upside down,
# and its sources and drains go to the opposite side. A terminal on the
# ring's own net is tied to the ring next to it.
proc place_row {x y ring outer devices} {
    global kinds position upside_down
    set left_contacts 1
    foreach {name kind left gate right} $devices {
        lassign $kinds($kind) device w l width height left_x right_x gate_x gate_edge
        set position($name) $x
        set flipped [expr {[lsearch $upside_down $name] >= 0}]
        if {($outer eq "bottom") != $flipped} {
            set terminal_side $outer
            set gate_side gate
        } else {
            set terminal_side gate
            set gate_side $outer
        }
        box ${x}um ${y}um ${x}um ${y}um
        if {$flipped} {
            magic::gencell sky130::sky130_fd_pr__${device}_01v8 $name w $w l $l nf 1 \
                topc 0 botc 1 glc $left_contacts
            set terminal_y [expr {$y + 1.0}]
            set ring_y [expr {$y + $height}]
            set gate_y [expr {$y + $height - $gate_edge + 0.1}]
        } else {
            magic::gencell sky130::sky130_fd_pr__${device}_01v8 $name w $w l $l nf 1 \
                botc 0 glc $left_contacts
            set terminal_y [expr {$y + 0.6}]
            set ring_y $y
            set gate_y [expr {$y + $gate_edge - 0.1}]
        }
        set left_contacts 0
        foreach {offset net} [list $left_x $left $right_x $right] {
            set terminal_x [expr {$x + $offset}]
            if {$net eq $ring} {
                tie_to $terminal_x $terminal_y $ring_y
            } else {
                drop_to $terminal_x $terminal_y [track_y $terminal_side $net]
                reach $terminal_side $net $terminal_x
            }
        }
        drop_to [expr {$x + $gate_x}] $gate_y [track_y $gate_side $gate]
        reach $gate_side $gate [expr {$x + $gate_x}]
        set x [expr {$x + $width}]
    }
    return $x
}

# ring tie on the left side of a ring at ring_x, to a track
proc ring_tie {ring_x y side net} {
    rect mcon [expr {$ring_x - 0.085}] [expr {$y + 1.0}] [expr {$ring_x + 0.085}] [expr {$y + 1.17}]
    rect m1 [expr {$ring_x - 0.145}] [expr {$y + 0.94}] [expr {$ring_x + 0.145}] [expr {$y + 1.23}]
    drop_to $ring_x [expr {$y + 1.0}] [track_y $side $net]
    reach $side $net $ring_x
}

# m3 riser through every track of a net, at x
proc riser {net x {top_extra 0}} {
    global level
    set heights {}
    foreach side {bottom gate upper} {
        if {[info exists level($side,$net)]} {
            set y [track_y $side $net]
            lappend heights $y
            via2 $x $y
            reach $side $net $x
        }
    }
    set heights [lsort -real $heights]
    rect m3 [expr {$x - 0.2}] [lindex $heights 0] [expr {$x + 0.2}] [expr {[lindex $heights end] + $top_extra}]
}

load fogtick_sampler

foreach side {bottom gate upper} {
    foreach {net number} $levels($side) {
        set level($side,$net) $number
    }
}

# main rows; the PMOS ring is tied at its right end, away from cn
set x 0.0
foreach row $rows {
    lassign $row ring gap devices
    set row_end [place_row $x 0 $ring bottom $devices]
    if {$ring eq "vdd"} {
        set pmos_end $row_end
        ring_tie $row_end 0 bottom vdd
    } else {
        ring_tie $x 0 bottom vss
    }
    set x [expr {$row_end + $gap}]
}

# stacked timer PMOS, each over its NMOS partner
set stacked_x [expr {$position(xtn1) - 3.16}]
place_row $stacked_x $stacked_y vdd upper $stacked
ring_tie $stacked_x $stacked_y upper vdd

# risers: inverter outputs of the sampler in the gap after the PMOS row, the
# timer's between the columns
riser preb [expr {$pmos_end + 0.7}]
riser selb [expr {$pmos_end + 1.4}]
riser vdd [expr {$stacked_x - 0.3}]
riser idly [expr {$position(xts) + 0.17}]
riser x $position(xtn1) 0.75
riser y2 [expr {$position(xtn3) + 0.11}]

# Timer capacitor over the stacked PMOS. Unrelated m3 must stay 1.34 um from
# capm, so both plates come out on m4: the top plate straight down onto the x
# riser, the bottom plate contact down to vss below the rows. The generator
# puts the plate centre 1.93 um right of and 1.2 um above the box.
set riser_top [expr {[track_y upper x] + 0.75}]
set cap_x [expr {$position(xtn1) + 0.8}]
set cap_y [expr {$riser_top + 1.25 + 1.2}]
box [format %.3fum [expr {$cap_x - 1.93}]] [format %.3fum [expr {$cap_y - 1.2}]] \
    [format %.3fum [expr {$cap_x - 1.93}]] [format %.3fum [expr {$cap_y - 1.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xct1 w 2 l 2
set top_plate_x $position(xtn1)
rect m4 [expr {$top_plate_x - 0.2}] [expr {$riser_top - 0.45}] [expr {$top_plate_x + 0.2}] $cap_y
square via3 $top_plate_x [expr {$riser_top - 0.25}] 0.32
set bottom_plate_x [expr {$cap_x + 1.67}]
set vss_y [track_y bottom vss]
rect m4 [expr {$bottom_plate_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$bottom_plate_x + 0.2}] $cap_y
island $bottom_plate_x $vss_y -1
reach bottom vss [expr {$bottom_plate_x - 0.5}]

# tracks from the first to the last reach of each net, checked for overlap per level
set half [expr {$track_width / 2.0}]
foreach side {bottom gate upper} {
    foreach {net number} $levels($side) {
        set xs [lsort -real $reaches($side,$net)]
        set start($side,$net) [expr {[lindex $xs 0] - $end_margin}]
        set finish [expr {[lindex $xs end] + $end_margin}]
        foreach other [array names taken $side,$number,*] {
            lassign $taken($other) other_start other_finish
            if {$start($side,$net) < $other_finish + 0.3 && $other_start < $finish + 0.3} {
                error "$side level $number: $net runs into [lindex [split $other ,] 2]"
            }
        }
        set taken($side,$number,$net) [list $start($side,$net) $finish]
        set y [track_y $side $net]
        rect m2 $start($side,$net) [expr {$y - $half}] $finish [expr {$y + $half}]
    }
}

# ports, each on its track at its left end
set order 1
foreach net $ports {
    foreach side {bottom gate} {
        if {[info exists level($side,$net)]} break
    }
    set left $start($side,$net)
    set y [track_y $side $net]
    box [format %.3fum $left] [format %.3fum [expr {$y - 0.15}]] \
        [format %.3fum [expr {$left + 0.3}]] [format %.3fum [expr {$y + 0.15}]]
    label $net c m2
    port make $order
    incr order
}

select top cell
file mkdir build/layout
gds write build/layout/fogtick_sampler.gds
quit -noprompt
