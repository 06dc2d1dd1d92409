# KENSA output array layout

# Unit and array size
set unit_finger_width 5.0
set unit_fingers 4
set unit_length 0.45
set core_columns 16
set core_rows 8
set segments 6

# Switch fingers and capacitor sides of segments 0 to 5, as in the schematic
set switch_finger_width 1.0
set switch_length 0.13
set capacitor_sides {1.63 2.37 3.41 4.87 6.92 9.83}

# Output file, relative to the project root
set gds_file build/layout/output_array.gds

# Round a coordinate onto the 0.01 um grid
proc grid {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Paint one rectangle in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Paint a rectangle given by its centre and size
proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
}

# Generate a device once and return its cell name
proc generate {generator name args} {
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set made ""
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { set made $cell }
    }
    return $made
}

# Place a copy of a cell with its origin at x, y
proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# Draw a row of two or more via cuts between two metals, with both metals padded around it
# Via1 to Via4 cut 0.19 um squares 0.22 um apart inside a 0.05 um border, so 0.7 um holds two and 1.11 um three.
proc via_row {via lower upper x y along {cuts 2}} {
    set length [expr {0.41 * $cuts - 0.12}]
    if {$along eq "x"} {
        set width $length
        set height 0.3
    } else {
        set width 0.3
        set height $length
    }
    centred $lower $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
    centred $upper $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
    centred $via $x $y $width $height
}

# Generate the unit, switches and capacitors in a scratch cell, which is never written
# The generator refuses capacitor sides under 2 um unless its minimum is lowered to the rule's 1.14 um.
drc off
load scratch -silent
set hv_args [list l $unit_length nf $unit_fingers m 1 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set unit_cell [generate sg13g2::sg13_hv_nmos unit w $unit_finger_width {*}$hv_args]
set switch_cells {}
for {set k 0} {$k < $segments} {incr k} {
    set fingers [expr {1 << $k}]
    lappend switch_cells [generate sg13g2::sg13_lv_nmos switch$k w $switch_finger_width l $switch_length nf $fingers m 1 \
        conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}
set capacitor_cells {}
foreach side $capacitor_sides {
    lappend capacitor_cells [generate sg13g2::cap_cmim capacitor$side w $side l $side wmin 1.14 lmin 1.14]
}
load output_array -silent

# Unit geometry from the generator, with the unit's origin at its centre
# These offsets copy the kit generator's drawing of the device, so rerun drc and lvs after a kit update.
set finger_pitch [expr {$unit_length + 0.38}]
set diffusion_top [expr {$unit_finger_width / 2.0 - 0.095}]
set diffusion_bottom [expr {-$unit_finger_width / 2.0 - 0.095}]
set column_top [expr {$diffusion_top - 0.075}]
set column_bottom [expr {$diffusion_bottom + 0.075}]
set gate_bar_bottom [expr {$diffusion_top + 0.115}]
set gate_bar_top [expr {$diffusion_top + 0.325}]
set half_width [expr {$unit_fingers * $finger_pitch / 2.0 + 0.15}]
set tap_top [expr {$diffusion_bottom - 0.66}]
set tap_bottom [expr {$tap_top - 0.44}]

# Track slots between rows: a group of the near side, the vss shield, a group of the far side
# The middle gap holds the two middle rows' tracks and gets seven slots a group, so that each of the small
# segments' tracks has a free slot beside it.
set track_pitch 0.8
set first_track [expr {$diffusion_top + 0.9}]
proc group_slots {gap} {
    global core_rows
    return [expr {$gap == $core_rows / 2 ? 7 : 4}]
}

# Column order of the sides, so that both share the centroid
set side_of_column {}
for {set c 0} {$c < $core_columns} {incr c} {
    lappend side_of_column [lindex {p n n p} [expr {$c % 4}]]
}

# Segment of each position in side p's 8 x 8 block, rows from the bottom
# Segments 1 to 5 are point-symmetric about the block's centre. Segments 0 to 3 fill the two middle rows,
# so that their buses stay short, and each segment's units sit where its tracks per unit come out alike.
set block_rows {
    {5 4 5 4 5 4 5 4}
    {5 5 5 5 5 5 5 5}
    {4 5 4 5 4 5 4 5}
    {0 3 3 1 2 2 3 3}
}
for {set r 3} {$r >= 0} {incr r -1} {
    set mirrored {}
    foreach segment [lreverse [lindex $block_rows $r]] {
        lappend mirrored [expr {$segment eq "0" ? "dummy" : $segment}]
    }
    lappend block_rows $mirrored
}

# Side n's block is side p's turned by half a turn, which swaps only segment 0 and the dummy
proc block_segment {side row column} {
    global block_rows
    set segment [lindex $block_rows $row $column]
    if {$side eq "n"} {
        if {$segment eq "0"} { return dummy }
        if {$segment eq "dummy"} { return 0 }
    }
    return $segment
}

# Assign every core position its side and segment
set layout_units {}
for {set r 0} {$r < $core_rows} {incr r} {
    set seen {p 0 n 0}
    for {set c 0} {$c < $core_columns} {incr c} {
        set side [lindex $side_of_column $c]
        set local_column [dict get $seen $side]
        dict incr seen $side
        lappend layout_units [list [expr {$c + 1}] [expr {$r + 1}] $side [block_segment $side $r $local_column]]
    }
}

# Array pitch
set columns [expr {$core_columns + 2}]
set rows [expr {$core_rows + 2}]
set pitch_x [expr {2 * $half_width + 2.0}]

# Turn the upper half's rows upside down, so that the array is the half-turn of itself and the two middle rows
# face one shared gap at mid-height
# Mirroring about the row keeps each unit's current along x, so every unit still conducts in one direction.
set middle_gap [expr {$core_rows / 2}]
proc row_turn {r} {
    global middle_gap
    return [expr {$r <= $middle_gap ? 1 : -1}]
}
set row_centres [list 0.0]
for {set gap 0} {$gap < $rows - 1} {incr gap} {
    set tracks [expr {2 * [group_slots $gap] * $track_pitch}]
    if {$gap == $middle_gap} {
        set pitch [expr {2 * $first_track + $tracks}]
    } else {
        set pitch [expr {$first_track + $tracks + 0.95 - $tap_bottom}]
    }
    lappend row_centres [expr {[lindex $row_centres end] + $pitch}]
}
proc row_y {r} {
    global row_centres
    return [lindex $row_centres $r]
}

# A height within row r, measured from its centre toward its gates
proc in_row {r offset} {
    return [expr {[row_y $r] + [row_turn $r] * $offset}]
}

# The gap of a row's tracks, and the height of a slot in a gap, counted from its near row
proc gap_of {r} {
    global middle_gap
    return [expr {$r <= $middle_gap ? $r : $r - 1}]
}
proc slot_y {gap slot} {
    global middle_gap first_track track_pitch
    if {$gap <= $middle_gap} {
        return [grid [expr {[row_y $gap] + $first_track + $slot * $track_pitch}]]
    }
    return [grid [expr {[row_y [expr {$gap + 1}]] - $first_track - $slot * $track_pitch}]]
}
set array_left [expr {-$pitch_x / 2.0}]
set array_right [expr {($columns - 0.5) * $pitch_x}]
set array_bottom [expr {$tap_bottom - 0.3}]
set array_top [expr {[row_y [expr {$rows - 1}]] - $tap_bottom + 0.3}]
set centre_x [expr {($columns - 1) * $pitch_x / 2.0}]
set middle_y [expr {([row_y $middle_gap] + [row_y [expr {$middle_gap + 1}]]) / 2.0}]

# Mirror an x coordinate onto side n, which is routed as the mirror image of side p
proc side_x {side x} {
    global centre_x
    if {$side eq "p"} { return $x }
    return [expr {2.0 * $centre_x - $x}]
}

# Paint a rectangle drawn in side p's coordinates on either side
proc side_rect {side layer x1 y1 x2 y2} {
    rect $layer [side_x $side $x1] $y1 [side_x $side $x2] $y2
}

# Give each gap's gate nets their slots, largest segment nearest the units on the near side, a free slot between
# tracks where the group has room
# Side p is near in the lower half and the middle gap's lower row, side n in the upper half and the middle gap's
# upper row, so every segment of both sides has as many units on near tracks as on far ones.
set track_slot [dict create]
foreach unit $layout_units {
    lassign $unit c r side segment
    if {$segment eq "dummy"} { continue }
    dict set gap_segments [gap_of $r] $side $segment 1
}
dict for {gap sides} $gap_segments {
    set near [expr {$gap <= $middle_gap ? "p" : "n"}]
    set group [group_slots $gap]
    foreach side {p n} {
        set ranked [lsort -integer -decreasing [dict keys [dict get $sides $side]]]
        set count [llength $ranked]
        for {set i 0} {$i < $count} {incr i} {
            set place [expr {min(2 * $i, $group - $count + $i)}]
            set slot [expr {$side eq $near ? $place : 2 * $group - $place}]
            dict set track_slot "$gap gate_$side[lindex $ranked $i]" $slot
        }
    }
}
proc track_y {gap net} {
    global track_slot
    return [slot_y $gap [dict get $track_slot "$gap $net"]]
}

# Lay the bus lanes out from the array, p5 nearest it and p0 outermost, and n mirrored on the right
# Each bus is 0.0625 um wide per unit, 0.125 mA a unit at the kit's 2 mA/um with the feed at mid-height,
# and at least 0.4 um so that a two-cut Via2 lands on it.
set lane_gap 0.6
set lane_x [dict create]
set lane_width [dict create]
set edge [expr {$array_left - 1.0}]
for {set k [expr {$segments - 1}]} {$k >= 0} {incr k -1} {
    set width [expr {max(0.4, 0.0625 * (1 << $k))}]
    dict set lane_width $k $width
    dict set lane_x $k [expr {$edge - $width / 2.0}]
    set edge [expr {$edge - $width - $lane_gap}]
}
set lane_outer [expr {$edge + $lane_gap}]
proc lane_of {net} {
    global lane_x
    return [side_x [string index $net 5] [dict get $lane_x [string index $net 6]]]
}

# Bus extents, widened by every connection drawn to a bus
set bus_low [dict create]
set bus_high [dict create]
proc reach_bus {net y} {
    global bus_low bus_high
    if {![dict exists $bus_low $net] || [dict get $bus_low $net] > $y} { dict set bus_low $net $y }
    if {![dict exists $bus_high $net] || [dict get $bus_high $net] < $y} { dict set bus_high $net $y }
}

# Place every unit of the core and the ring
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [grid [expr {$c * $pitch_x}]]
        set y [grid [row_y $r]]
        box ${x}um ${y}um ${x}um ${y}um
        if {[row_turn $r] > 0} {
            getcell $unit_cell child 0 0
        } else {
            getcell $unit_cell v child 0 0
        }
    }
}

# Tie each row's substrate, and join its sources on Metal2 to Metal5
for {set r 0} {$r < $rows} {incr r} {
    rect hvpsd [expr {$array_left + 0.1}] [in_row $r [expr {$tap_bottom + 0.04}]] [expr {$array_right - 0.1}] [in_row $r [expr {$tap_top - 0.04}]]
    rect hvpsc [expr {$array_left + 0.4}] [in_row $r [expr {$tap_bottom + 0.04}]] [expr {$array_right - 0.4}] [in_row $r [expr {$tap_top - 0.04}]]
    rect metal1 $array_left [in_row $r $tap_bottom] $array_right [in_row $r $tap_top]
    foreach layer {metal2 metal3 metal4 metal5} {
        rect $layer $array_left [in_row $r [expr {$diffusion_bottom + 0.1}]] $array_right [in_row $r -0.2]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$array_left + 0.3}] [in_row $r [expr {$diffusion_bottom + 0.25}]] [expr {$array_right - 0.3}] [in_row $r -0.35]
    }
}

# Draw each unit's own wiring
proc unit_wiring {c r kind} {
    global unit_fingers finger_pitch column_top column_bottom gate_bar_bottom gate_bar_top
    global diffusion_top diffusion_bottom half_width pitch_x tap_top
    set x0 [expr {$c * $pitch_x}]
    for {set i 0} {$i <= $unit_fingers} {incr i} {
        set x [expr {$x0 + ($i - $unit_fingers / 2.0) * $finger_pitch}]
        if {$i % 2 == 0} {
            # Source columns run to the row's tap and onto the source strip
            rect metal1 [expr {$x - 0.15}] [in_row $r [expr {$tap_top - 0.05}]] [expr {$x + 0.15}] [in_row $r [expr {$column_bottom + 0.05}]]
            rect via1 [expr {$x - 0.1}] [in_row $r [expr {$diffusion_bottom + 0.2}]] [expr {$x + 0.1}] [in_row $r -0.3]
        }
        if {$i % 2 == 1 || $kind eq "ring"} {
            rect via1 [expr {$x - 0.1}] [in_row $r 0.3] [expr {$x + 0.1}] [in_row $r [expr {$diffusion_top - 0.2}]]
        }
    }
    if {$kind eq "ring"} {
        # Join drain to source, since every terminal of a ring unit is on vss
        rect metal2 [expr {$x0 - $half_width}] [in_row $r -0.3] [expr {$x0 + $half_width}] [in_row $r [expr {$diffusion_top - 0.1}]]
    } else {
        # Stack the drain up to TopMetal1
        rect metal2 [expr {$x0 - $half_width}] [in_row $r 0.2] [expr {$x0 + $half_width}] [in_row $r [expr {$diffusion_top - 0.1}]]
        foreach layer {via2 via3 via4 via5} {
            rect $layer [expr {$x0 - 1.0}] [in_row $r 0.35] [expr {$x0 + 1.0}] [in_row $r [expr {$diffusion_top - 0.25}]]
        }
    }
    if {$kind ne "unit"} {
        # Tie the gate to the first source column
        set x [expr {$x0 - $unit_fingers / 2.0 * $finger_pitch}]
        rect metal1 [expr {$x - 0.15}] [in_row $r [expr {$column_top - 0.05}]] [expr {$x + 0.15}] [in_row $r $gate_bar_top]
    }
}

foreach unit $layout_units {
    lassign $unit c r side segment
    if {$segment eq "dummy"} {
        unit_wiring $c $r dummy
    } else {
        unit_wiring $c $r unit
    }
}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
            unit_wiring $c $r ring
        }
    }
}

# Run each gate out to its track, with a two-cut Via1 on a Metal1 pad
# Each riser leaves its gate bar 0.6 um off the unit's centre, to the left in the lower half and to the right in
# the upper half, so that the two middle rows' risers in one column pass each other in the shared gap.
set track_reach [dict create]
set track_units [dict create]
foreach unit $layout_units {
    lassign $unit c r side segment
    if {$segment eq "dummy"} { continue }
    set net gate_$side$segment
    set gap [gap_of $r]
    set x [expr {$c * $pitch_x - 0.6 * [row_turn $r]}]
    set y [track_y $gap $net]
    rect metal1 [expr {$x - 0.18}] [in_row $r $gate_bar_bottom] [expr {$x + 0.18}] $y
    via_row via1 metal1 metal2 $x $y x
    set key "$gap $net"
    dict incr track_units $key
    set inner [expr {abs([lane_of $net] - $x)}]
    if {![dict exists $track_reach $key] || [dict get $track_reach $key] < $inner} {
        dict set track_reach $key $inner
    }
}

# Draw the tracks out to their buses, each as long as its mirror image on the other side
# Side n's columns sit one column off side p's, so the shorter of each pair runs on past its last unit.
# A track is 0.08 um wide per unit, at least the rule's 0.2 um.
dict for {key reach} $track_reach {
    lassign $key gap net
    set side [string index $net 5]
    set k [string index $net 6]
    set partner "[expr {$core_rows - $gap}] gate_[expr {$side eq "p" ? "n" : "p"}]$k"
    set length [expr {max($reach, [dict get $track_reach $partner]) + 0.45}]
    set units [dict get $track_units $key]
    set width [expr {max(0.2, 0.08 * $units)}]
    set y [track_y $gap $net]
    set xb [lane_of $net]
    set inward [expr {$side eq "p" ? 1.0 : -1.0}]
    rect metal2 $xb [expr {$y - $width / 2.0}] [expr {$xb + $inward * $length}] [expr {$y + $width / 2.0}]

    # Land on the bus with a cut for every 0.4 mA of the track's units, at least two
    set cuts [expr {max(2, int(ceil($units * 0.125 / 0.4)))}]
    via_row via2 metal2 metal3 $xb $y y $cuts
    reach_bus $net [expr {$y - 0.2 - 0.205 * $cuts}]
    reach_bus $net [expr {$y + 0.2 + 0.205 * $cuts}]
}

# Draw the shields across the array into the vss straps of the ring columns
foreach gap [dict keys $gap_segments] {
    set y [slot_y $gap [group_slots $gap]]
    rect metal2 $array_left [expr {$y - 0.15}] $array_right [expr {$y + 0.15}]
    foreach x [list 0 [expr {($columns - 1) * $pitch_x}]] {
        via_row via2 metal2 metal3 $x $y x
    }
}

# Return the sources on vss straps over both ring columns, Metal3 to TopMetal1
# The straps take each row's source strip from both ends; TopMetal1 alone carries 42 mA at the kit's 15 mA/um.
# Keep the straps to the ring column's outer side, away from the first core column's drain strap, since the
# first and last core columns are both side p's.
foreach x [list 0 [expr {($columns - 1) * $pitch_x}]] {
    set outward [expr {$x < $centre_x ? -1.0 : 1.0}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer [expr {$x + $outward * 2.5}] $array_bottom [expr {$x - $outward * 0.8}] $array_top
    }
    set strap [expr {$x + $outward * 1.1}]
    rect via5 [expr {$strap - 1.0}] [expr {$array_bottom + 0.5}] [expr {$strap + 1.0}] [expr {$array_top - 0.5}]
    rect metal6 [expr {$strap - 1.4}] $array_bottom [expr {$strap + 1.4}] $array_top
    port_label vss metal6 [expr {$strap - 1.4}] $array_bottom [expr {$strap + 1.4}] $array_top

    # Join the tap rows on Metal1 outside the ring units, for the switches' sources
    rect metal1 [expr {$x + $outward * 2.3}] $array_bottom [expr {$x + $outward * 2.7}] $array_top
}

# Strap the drains of each core column on TopMetal1, and join each side in a comb
set drain_width 3.0
set comb_height 8.0
set drain_p_bottom [expr {$array_top + 2.0}]
set drain_n_top [expr {$array_bottom - 2.0}]
set core_top_drain [expr {[row_y $core_rows] - 0.2}]
set core_bottom_drain [expr {[row_y 1] + 0.2}]
for {set c 0} {$c < $core_columns} {incr c} {
    set x [expr {($c + 1) * $pitch_x}]
    if {[lindex $side_of_column $c] eq "p"} {
        rect metal6 [expr {$x - $drain_width / 2.0}] $core_bottom_drain [expr {$x + $drain_width / 2.0}] $drain_p_bottom
    } else {
        rect metal6 [expr {$x - $drain_width / 2.0}] $drain_n_top [expr {$x + $drain_width / 2.0}] $core_top_drain
    }
}
set comb_left [expr {$pitch_x - $drain_width / 2.0}]
set comb_right [expr {$core_columns * $pitch_x + $drain_width / 2.0}]
port_label drain_p metal6 $comb_left $drain_p_bottom $comb_right [expr {$drain_p_bottom + $comb_height}]
port_label drain_n metal6 $comb_left [expr {$drain_n_top - $comb_height}] $comb_right $drain_n_top

# Stack each segment's switch and neutralising capacitor beside the buses, segment 0 at mid-height,
# odd segments above it and even ones below, so that the small segments' buses stay short
set switch_finger_pitch [expr {$switch_length + 0.38}]
set switch_top [expr {$switch_finger_width / 2.0 - 0.095}]
set switch_bottom [expr {-$switch_finger_width / 2.0 - 0.095}]
set slot_bottom [dict create]
set low $middle_y
set high $middle_y
for {set k 0} {$k < $segments} {incr k} {
    # A slot holds the capacitor with its bottom plate's 0.6 um margins, and the switch and hold stack above it
    set height [expr {[lindex $capacitor_sides $k] + 1.2 + 5.53}]
    if {$k == 0} {
        set low [expr {$middle_y - $height / 2.0}]
        set high [expr {$middle_y + $height / 2.0}]
        dict set slot_bottom $k $low
    } elseif {$k % 2 == 1} {
        dict set slot_bottom $k $high
        set high [expr {$high + $height}]
    } else {
        set low [expr {$low - $height}]
        dict set slot_bottom $k $low
    }
}

# Draw side p's devices in its own coordinates, and side n's as their mirror image
set drain_x [dict create]
foreach side {p n} {
    set outermost $lane_outer
    for {set k 0} {$k < $segments} {incr k} {
        set net gate_$side$k
        set lane [dict get $lane_x $k]
        set side_length [lindex $capacitor_sides $k]
        set margin [expr {$side_length / 2.0 + 0.6}]
        set yc [expr {[dict get $slot_bottom $k] + $margin}]

        # Capacitor, its inner edge at a fixed distance from the buses so that every gate lead is alike
        set xc [expr {$lane_outer - 3.7 - $margin}]
        place [lindex $capacitor_cells $k] [side_x $side $xc] $yc
        set outermost [expr {min($outermost, $xc - $margin)}]

        # Bring the top plate in on TopMetal1, down through two-cut vias to Metal4, and across to the bus
        # TopVia1 cuts are 0.42 um squares 0.42 um apart in a 0.1 um border, so 1.6 um holds two.
        set pad_x [expr {$xc + $margin + 1.5}]
        side_rect $side metal6 [expr {$xc - 0.9}] [expr {$yc - 0.9}] $pad_x [expr {$yc + 0.9}]
        side_rect $side metal6 [expr {$pad_x - 1.2}] [expr {$yc - 0.9}] [expr {$pad_x + 1.2}] [expr {$yc + 0.9}]
        side_rect $side metal5 [expr {$pad_x - 0.9}] [expr {$yc - 0.5}] [expr {$pad_x + 0.9}] [expr {$yc + 0.5}]
        side_rect $side via5 [expr {$pad_x - 0.8}] [expr {$yc - 0.4}] [expr {$pad_x + 0.8}] [expr {$yc + 0.4}]
        via_row via4 metal4 metal5 [side_x $side $pad_x] $yc x
        side_rect $side metal4 $pad_x [expr {$yc - 0.25}] $lane [expr {$yc + 0.25}]
        via_row via3 metal3 metal4 [side_x $side $lane] $yc y
        reach_bus $net [expr {$yc - 0.45}]
        reach_bus $net [expr {$yc + 0.45}]

        # Switch above its capacitor, its inner edge near the buses
        set fingers [expr {1 << $k}]
        set half [expr {$fingers * $switch_finger_pitch / 2.0 + 0.12}]
        set x0 [expr {$lane_outer - 1.5 - $half}]
        set y0 [expr {$yc + $margin + 1.96}]
        set xs [side_x $side $x0]
        place [lindex $switch_cells $k] $xs $y0

        # Tie the substrate under the switch, and run its tap in to the array's vss bar
        rect psd [expr {$xs - $half + 0.05}] [expr {$y0 + $switch_bottom - 0.825}] [expr {$xs + $half - 0.05}] [expr {$y0 + $switch_bottom - 0.505}]
        rect psc [expr {$xs - $half + 0.25}] [expr {$y0 + $switch_bottom - 0.825}] [expr {$xs + $half - 0.25}] [expr {$y0 + $switch_bottom - 0.505}]
        side_rect $side metal1 [expr {$x0 - $half}] [expr {$y0 + $switch_bottom - 0.865}] [expr {$array_left + 0.3}] [expr {$y0 + $switch_bottom - 0.465}]

        # Take the drain fingers up on two-cut Via1 to a Metal2 line
        set drain_low ""
        set drain_high ""
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$xs + ($i - $fingers / 2.0) * $switch_finger_pitch}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$x - 0.08}] [expr {$y0 + $switch_bottom - 0.505}] [expr {$x + 0.08}] [expr {$y0 + $switch_bottom + 0.195}]
            } else {
                rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.48}] [expr {$x + 0.1}] [expr {$y0 + 0.22}]
                rect metal2 [expr {$x - 0.12}] [expr {$y0 - 0.53}] [expr {$x + 0.12}] [expr {$y0 + $switch_top + 0.995}]
                if {$drain_low eq "" || $x < $drain_low} { set drain_low $x }
                if {$drain_high eq "" || $x > $drain_high} { set drain_high $x }
            }
        }
        # Drop from the Metal2 line to the capacitor's Metal4 lead just outside the buses, since Metal2 beside
        # the buses would crowd the tracks' landing pads
        set y [expr {$y0 + $switch_top + 0.795}]
        set join_x [side_x $side [expr {$lane_outer - 0.7}]]
        rect metal2 [expr {min($drain_low - 0.12, $join_x)}] [expr {$y - 0.2}] [expr {max($drain_high + 0.12, $join_x)}] [expr {$y + 0.2}]
        via_row via2 metal2 metal3 $join_x $y y
        via_row via3 metal3 metal4 $join_x $y y
        rect metal4 [expr {$join_x - 0.2}] $yc [expr {$join_x + 0.2}] $y

        # Take the gate bar out beyond the switch and up to TopMetal2 for hold_k
        set hold_x [expr {$x0 - $half - 1.6}]
        set hold_y [expr {$y0 + $switch_top + 0.215}]
        side_rect $side metal1 [expr {$hold_x + 0.2}] [expr {$hold_y - 0.1}] [expr {$x0 - $half + 0.2}] [expr {$hold_y + 0.1}]
        set xh [side_x $side $hold_x]
        via_row via1 metal1 metal2 $xh $hold_y y
        via_row via2 metal2 metal3 $xh $hold_y y
        via_row via3 metal3 metal4 $xh $hold_y y
        via_row via4 metal4 metal5 $xh $hold_y y
        centred metal5 $xh $hold_y 1.0 1.8
        centred via5 $xh $hold_y 0.8 1.6
        # TopVia2 cuts are 0.9 um squares 1.06 um apart in a 0.5 um border, so 4 um holds two.
        set stack_x [side_x $side [expr {$hold_x - 1.05}]]
        centred metal6 $stack_x $hold_y 4.6 2.5
        centred via6 $stack_x $hold_y 4.0 1.9
        centred metal7 $stack_x $hold_y 4.6 2.5
        dict set hold_ends $k $side $xh
        dict set hold_level $k $hold_y
        set outermost [expr {min($outermost, $hold_x - 3.4)}]
    }
    dict set drain_x $side [expr {$outermost - 3.5}]
}

# Join both switches of segment k on hold_k in TopMetal2, straight across the array at its own level
for {set k 0} {$k < $segments} {incr k} {
    set y [dict get $hold_level $k]
    set x1 [dict get $hold_ends $k p]
    set x2 [dict get $hold_ends $k n]
    rect metal7 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    port_label hold$k metal7 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
}

# Feed each side's capacitors from the antiphase drain, on a 2 um TopMetal1 line outside the devices
# Side p's capacitors take drain_n from the comb below the array, and side n's take drain_p from above.
foreach side {p n} {
    set x [dict get $drain_x $side]
    set ys {}
    for {set k 0} {$k < $segments} {incr k} {
        set side_length [lindex $capacitor_sides $k]
        set margin [expr {$side_length / 2.0 + 0.6}]
        set yc [expr {[dict get $slot_bottom $k] + $margin}]
        set xc [expr {$lane_outer - 3.7 - $margin}]
        set strip [expr {min($margin, 1.0)}]
        side_rect $side metal5 [expr {$xc - $margin + 0.1}] [expr {$yc - $strip}] [expr {$x - 0.9}] [expr {$yc + $strip}]
        side_rect $side via5 [expr {$x - 0.4}] [expr {$yc - 0.8}] [expr {$x + 0.4}] [expr {$yc + 0.8}]
        lappend ys $yc
    }
    set top [expr {[tcl::mathfunc::max {*}$ys] + 1.5}]
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
    if {$side eq "p"} {
        side_rect $side metal6 [expr {$x - 1.0}] [expr {$drain_n_top - $comb_height}] [expr {$x + 1.0}] $top
        rect metal6 [side_x $side [expr {$x - 1.0}]] [expr {$drain_n_top - $comb_height}] $comb_right $drain_n_top
    } else {
        side_rect $side metal6 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] [expr {$drain_p_bottom + $comb_height}]
        rect metal6 $comb_left $drain_p_bottom [side_x $side [expr {$x - 1.0}]] [expr {$drain_p_bottom + $comb_height}]
    }
}

# Draw the buses, each reaching mid-height where it is fed, and label them there
foreach side {p n} {
    for {set k 0} {$k < $segments} {incr k} {
        set net gate_$side$k
        reach_bus $net [expr {$middle_y - 0.5}]
        reach_bus $net [expr {$middle_y + 0.5}]
        set xb [lane_of $net]
        set width [dict get $lane_width $k]
        rect metal3 [expr {$xb - $width / 2.0}] [dict get $bus_low $net] [expr {$xb + $width / 2.0}] [dict get $bus_high $net]
        port_label $net metal3 [expr {$xb - $width / 2.0}] [expr {$middle_y - 0.2}] [expr {$xb + $width / 2.0}] [expr {$middle_y + 0.2}]
    }
}

# Write the GDS
select top cell
expand
gds write $gds_file
puts "output_array: wrote $gds_file"
quit -noprompt
