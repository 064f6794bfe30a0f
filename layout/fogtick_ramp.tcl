# fogtick_ramp: ramp reset and steering switches, parking diode and its NOR gate

# device kinds: generator, w, l, then the cell as drawn with botc 0 (ring on the cell edge):
# width, height, left and right source/drain centre, gate contact centre and top
array set kinds {
    switch {nfet 0.42 0.15 1.58 1.68 0.57 1.01 0.79 1.285}
    reset  {nfet 0.42 0.5 1.93 1.68 0.57 1.36 0.965 1.285}
    diode  {nfet 6 2 3.43 7.26 0.57 2.86 1.715 6.865}
    pswitch {pfet 0.42 0.15 1.58 1.73 0.57 1.01 0.79 1.33}
}

# rows left to right: name, kind, left terminal, gate, right terminal
set nmos {
    xdp diode parkd parkd vss
    xr1 reset vss rst1 ramp1
    xs1 switch ramp1 chg1 iramp
    xsp switch iramp park parkd
    xs2 switch iramp chg2 ramp2
    xr2 reset ramp2 rst2 vss
    xnn1 switch vss chg1 park
    xnn2 switch park chg2 vss
}
set pmos {
    xpn1 pswitch vdd chg1 park1
    xpn2 pswitch park1 chg2 park
}

# m2 tracks: gates above the row (lowest first), sources and drains below (highest first)
set gate_tracks {rst1 chg1 park chg2 rst2}
set bottom_tracks {vss ramp1 iramp ramp2 parkd park park1 vdd}
set ports {vdd vss iramp chg1 chg2 rst1 rst2 ramp1 ramp2}
set track_width 0.4
set track_pitch 0.7
set gate_base 2.85
set bottom_base -0.6
set well_gap 2.5
set drop 0.23
set via 0.32

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# m1 from a terminal at (x, y) to the track, with a via1 on the track
proc drop_to {x y track_y} {
    global drop via
    set half [expr {$drop / 2.0}]
    set ends [lsort -real [list $y $track_y]]
    rect m1 [expr {$x - $half}] [lindex $ends 0] [expr {$x + $half}] [lindex $ends 1]
    set pad [expr {$via / 2.0}]
    rect via1 [expr {$x - $pad}] [expr {$track_y - $pad}] [expr {$x + $pad}] [expr {$track_y + $pad}]
}

load fogtick_ramp

set index 0
foreach net $gate_tracks {
    set gate_y($net) [expr {$gate_base + $index * $track_pitch + $track_width / 2.0}]
    incr index
}
set index 0
foreach net $bottom_tracks {
    set bottom_y($net) [expr {$bottom_base - $index * $track_pitch - $track_width / 2.0}]
    incr index
}

# devices, rings abutting so that each row shares one guard ring
set x 0.0
set rows [list $nmos $pmos]
set row_end {}
foreach row $rows {
    # a shared ring side keeps the contacts of the device on its left only
    set left_contacts 1
    foreach {name kind left gate right} $row {
        lassign $kinds($kind) device w l width height left_x right_x gate_x gate_top
        box ${x}um 0um ${x}um 0um
        magic::gencell sky130::sky130_fd_pr__${device}_01v8 $name w $w l $l nf 1 botc 0 glc $left_contacts
        set left_contacts 0
        drop_to [expr {$x + $left_x}] 0.6 $bottom_y($left)
        drop_to [expr {$x + $right_x}] 0.6 $bottom_y($right)
        if {$gate eq $left} {
            # diode: gate contact joined to its drain
            rect m1 [expr {$x + 0.455}] [expr {$gate_top - 0.47}] [expr {$x + $gate_x}] $gate_top
        } else {
            drop_to [expr {$x + $gate_x}] [expr {$gate_top - 0.1}] $gate_y($gate)
        }
        set x [expr {$x + $width}]
    }
    lappend row_end $x
    set x [expr {$x + $well_gap}]
}
set right_end [lindex $row_end end]

# tracks
set half [expr {$track_width / 2.0}]
foreach net $gate_tracks {
    rect m2 0 [expr {$gate_y($net) - $half}] $right_end [expr {$gate_y($net) + $half}]
}
foreach net $bottom_tracks {
    rect m2 0 [expr {$bottom_y($net) - $half}] $right_end [expr {$bottom_y($net) + $half}]
}

# park joins the gate of the parking switch to the NOR output, in the well gap
set link [expr {[lindex $row_end 0] + $well_gap / 2.0}]
drop_to $link $bottom_y(park) $gate_y(park)
set pad [expr {$via / 2.0}]
rect via1 [expr {$link - $pad}] [expr {$bottom_y(park) - $pad}] [expr {$link + $pad}] [expr {$bottom_y(park) + $pad}]

# guard rings to their rails
foreach {ring_x net} [list 0.0 vss $right_end vdd] {
    rect mcon [expr {$ring_x - 0.085}] 1.0 [expr {$ring_x + 0.085}] 1.17
    rect m1 [expr {$ring_x - 0.145}] 0.94 [expr {$ring_x + 0.145}] 1.23
    drop_to $ring_x 1.0 $bottom_y($net)
}

# ports
set order 1
foreach net $ports {
    if {[info exists gate_y($net)]} {set y $gate_y($net)} else {set y $bottom_y($net)}
    box 0um [expr {$y - 0.15}]um 0.3um [expr {$y + 0.15}]um
    label $net c m2
    port make $order
    incr order
}

gds write build/layout/fogtick_ramp.gds
quit -noprompt
