# fogtick_capacitors: 2 x 4 common-centroid MIM array with dummy strips

# unit map, top row first
# Every centroid sits at the array centre. Both capacitors of a side (ramp1 with
# cn1, ramp2 with cn2) sit on the same pair of columns, so they see the same neighbours.
set unit_map {
    {ramp1 ramp2 cn2 cn1}
    {cn1 cn2 ramp2 ramp1}
}

# one m4 track per net in the channel between the rows, top track first
set tracks {ramp1 ramp2 cn2 cn1}
set ports {ramp1 ramp2 cn1 cn2}

# unit cell as the generator draws it, capm from (0.2, 0.2) to (29.7, 29.7),
# top plate m4 from 0.395 to 29.505 and bottom-plate contact m4 at x 30.86 to 31.34
set unit 29.5
set strip 2.0
set cell_width 31.36
set pitch_x 32.2
set capm_gap [expr {$pitch_x - $unit}]

# channel with vss shields between the tracks and room for the plate tabs
set plate_clearance 2.3
set shield_width 0.4
set track_width 1.4
set track_gap 0.45
set track_pitch [expr {$shield_width + 2 * $track_gap + $track_width}]
set channel_base [expr {29.505 + $plate_clearance}]
set channel_top [expr {$channel_base + 4 * $track_pitch + $shield_width}]
set row_y [list [expr {$channel_top + $plate_clearance - 0.395}] 0.0]

# m5 stubs from the plates to the tracks, top row left of the unit centre
set stub_width 1.8
set stub_offset 5.0
set via_size 1.4

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mim {name x y w l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

load fogtick_capacitors

# units
set columns [llength [lindex $unit_map 0]]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        mim unit_${row}_${column} [expr {$column * $pitch_x}] [lindex $row_y $row] $unit $unit
    }
}

# tracks and shields, all across the array
set array_right [expr {($columns - 1) * $pitch_x + $cell_width}]
for {set index 0} {$index <= 4} {incr index} {
    set bottom [expr {$channel_base + $index * $track_pitch}]
    rect m4 0 $bottom $array_right [expr {$bottom + $shield_width}]
    for {set x 2.0} {$x < $array_right} {set x [expr {$x + 8.0}]} {
        square via3 $x [expr {$bottom + $shield_width / 2.0}] 0.32
    }
}
set index 0
foreach net [lreverse $tracks] {
    set bottom [expr {$channel_base + $shield_width + $track_gap + $index * $track_pitch}]
    set track_y($net) [expr {$bottom + $track_width / 2.0}]
    rect m4 0 $bottom $array_right [expr {$bottom + $track_width}]
    incr index
}

# stubs, the same total length for every net
for {set row 0} {$row < 2} {incr row} {
    set y [lindex $row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set net [lindex $unit_map $row $column]
        set centre [expr {$column * $pitch_x + 14.95}]
        if {$row == 0} {
            set x [expr {$centre - $stub_offset}]
            set edge [expr {$y + 0.395}]
            set outward -1
        } else {
            set x [expr {$centre + $stub_offset}]
            set edge [expr {$y + 29.505}]
            set outward 1
        }

        # the mimcc under the plate leaves no room for a via4, so it lands on a tab
        set plate_via [expr {$edge + $outward * 0.8}]
        set tab [lsort -real [list [expr {$edge - $outward * 0.3}] [expr {$edge + $outward * 1.5}]]]
        rect m4 [expr {$x - $via_size / 2.0}] [lindex $tab 0] [expr {$x + $via_size / 2.0}] [lindex $tab 1]

        set ends [lsort -real [list $plate_via $track_y($net)]]
        set half [expr {$stub_width / 2.0}]
        rect m5 [expr {$x - $half}] [expr {[lindex $ends 0] - $half}] [expr {$x + $half}] [expr {[lindex $ends 1] + $half}]
        square via4 $x $plate_via $via_size
        square via4 $x $track_y($net) $via_size
    }
}

# dummy strips on vss, at the unit spacing from the array
set left [expr {0.2 - $capm_gap - $strip - 0.2}]
set right [expr {($columns - 1) * $pitch_x + 29.7 + $capm_gap - 0.2}]
set bottom [expr {0.2 - $capm_gap - $strip - 0.2}]
set top [expr {[lindex $row_y 0] + 29.7 + $capm_gap - 0.2}]
set dummies {}
for {set row 0} {$row < 2} {incr row} {
    set y [lindex $row_y $row]
    lappend dummies [list $left $y $strip $unit] [list $right $y $strip $unit]
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    lappend dummies [list $x $bottom $unit $strip] [list $x $top $unit $strip]
}
set index 0
foreach dummy $dummies {
    lassign $dummy x y w l
    mim dummy_$index $x $y $w $l

    # top plate tied to the bottom-plate contact
    rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 1.7}] [expr {$y + $l + 0.005}]
    incr index
}

# common bottom plate
set outer_right [expr {$right + $strip + 0.4 + 1.46}]
set outer_top [expr {$top + $strip + 0.4}]
rect m3 $left $bottom $outer_right $outer_top

# ports
set order 1
foreach net $ports {
    box 0um [expr {$track_y($net) - 0.5}]um 1um [expr {$track_y($net) + 0.5}]um
    label $net c m4
    port make $order
    incr order
}
box [expr {$left + 0.1}]um [expr {$bottom + 0.1}]um [expr {$left + 0.6}]um [expr {$bottom + 0.6}]um
label vss c m3
port make $order

gds write build/layout/fogtick_capacitors.gds
quit -noprompt
