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
set capacitor_sides {1.81 2.58 3.68 5.23 7.42 10.52}

# Output file, relative to the project root
set gds_file build/layout/output_array.gds

# Round a coordinate onto the 0.01 um grid
proc grid {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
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
set track_pitch 0.8
set track_width 0.3
set first_track [expr {$diffusion_top + 0.9}]
set tap_top [expr {$diffusion_bottom - 0.66}]
set tap_bottom [expr {$tap_top - 0.44}]

# Column order of the sides, so that both share the centroid
set side_of_column {}
for {set c 0} {$c < $core_columns} {incr c} {
    lappend side_of_column [lindex {p n n p} [expr {$c % 4}]]
}

# Segment of each position in a side's 8 x 8 block, point-symmetric about its centre
# Rows 4 to 7 mirror rows 0 to 3, and the unit of segment 0 faces the side's dummy.
proc block_segment {row column} {
    if {$row >= 4} {
        set mirrored [block_segment [expr {7 - $row}] [expr {7 - $column}]]
        if {$mirrored == 0} { return dummy }
        return $mirrored
    }
    if {($row + $column) % 2 == 0} { return 5 }
    if {$row % 2 == 0} { return 4 }
    set odd_rows {1 {3 2 3 1} 3 {2 3 0 3}}
    return [lindex [dict get $odd_rows $row] [expr {$column / 2}]]
}

# Assign every core position its side and segment
set layout_units {}
for {set r 0} {$r < $core_rows} {incr r} {
    set seen {p 0 n 0}
    for {set c 0} {$c < $core_columns} {incr c} {
        set side [lindex $side_of_column $c]
        set local_column [dict get $seen $side]
        dict incr seen $side
        lappend layout_units [list [expr {$c + 1}] [expr {$r + 1}] $side [block_segment $r $local_column]]
    }
}

# Give each row's gate nets their tracks, side p below a vss shield and side n above it
# The shield keeps the antiphase gate buses of a segment from coupling along the row.
set row_nets [dict create]
foreach unit $layout_units {
    lassign $unit c r side segment
    if {$segment eq "dummy"} { continue }
    dict lappend row_nets $r gate_$side$segment
}
set row_tracks [dict create]
set tracks_per_row 0
dict for {r nets} $row_nets {
    set nets [lsort -unique $nets]
    set tracks {}
    foreach net $nets { if {[string match gate_p* $net]} { lappend tracks $net } }
    lappend tracks shield
    foreach net $nets { if {[string match gate_n* $net]} { lappend tracks $net } }
    dict set row_tracks $r $tracks
    set tracks_per_row [expr {max($tracks_per_row, [llength $tracks])}]
}

# Array pitch
set columns [expr {$core_columns + 2}]
set rows [expr {$core_rows + 2}]
set pitch_x [expr {2 * $half_width + 2.0}]
set pitch_y [expr {$first_track + ($tracks_per_row - 1) * $track_pitch + 0.95 - $tap_bottom}]
set array_left [expr {-$pitch_x / 2.0}]
set array_right [expr {($columns - 0.5) * $pitch_x}]
set array_bottom [expr {$tap_bottom - 0.3}]
set array_top [expr {($rows - 1) * $pitch_y + $first_track + $tracks_per_row * $track_pitch}]

# Order the edge buses, side p nearest the array
set gate_nets {}
foreach side {p n} {
    for {set k 0} {$k < $segments} {incr k} { lappend gate_nets gate_$side$k }
}
set bus_width 0.6
set bus_pitch 1.4
proc bus_x {net} {
    global gate_nets array_left bus_pitch
    return [expr {$array_left - 2.0 - [lsearch -exact $gate_nets $net] * $bus_pitch}]
}

# Place every unit of the core and the ring
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        place $unit_cell [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
    }
}

# Tie each row's substrate, and join its sources on Metal2 to Metal5
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect hvpsd [expr {$array_left + 0.1}] [expr {$y + $tap_bottom + 0.04}] [expr {$array_right - 0.1}] [expr {$y + $tap_top - 0.04}]
    rect hvpsc [expr {$array_left + 0.4}] [expr {$y + $tap_bottom + 0.04}] [expr {$array_right - 0.4}] [expr {$y + $tap_top - 0.04}]
    rect metal1 $array_left [expr {$y + $tap_bottom}] $array_right [expr {$y + $tap_top}]
    foreach layer {metal2 metal3 metal4 metal5} {
        rect $layer $array_left [expr {$y + $diffusion_bottom + 0.1}] $array_right [expr {$y - 0.2}]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$array_left + 0.3}] [expr {$y + $diffusion_bottom + 0.25}] [expr {$array_right - 0.3}] [expr {$y - 0.35}]
    }
}

# Draw each unit's own wiring
proc unit_wiring {c r kind} {
    global unit_fingers finger_pitch column_top column_bottom gate_bar_bottom gate_bar_top
    global diffusion_top diffusion_bottom half_width pitch_x pitch_y tap_top
    set x0 [expr {$c * $pitch_x}]
    set y0 [expr {$r * $pitch_y}]
    for {set i 0} {$i <= $unit_fingers} {incr i} {
        set x [expr {$x0 + ($i - $unit_fingers / 2.0) * $finger_pitch}]
        if {$i % 2 == 0} {
            # Source columns run down to the row's tap and onto the source strip
            rect metal1 [expr {$x - 0.15}] [expr {$y0 + $tap_top - 0.05}] [expr {$x + 0.15}] [expr {$y0 + $column_bottom + 0.05}]
            rect via1 [expr {$x - 0.1}] [expr {$y0 + $diffusion_bottom + 0.2}] [expr {$x + 0.1}] [expr {$y0 - 0.3}]
        }
        if {$i % 2 == 1 || $kind eq "ring"} {
            rect via1 [expr {$x - 0.1}] [expr {$y0 + 0.3}] [expr {$x + 0.1}] [expr {$y0 + $diffusion_top - 0.2}]
        }
    }
    if {$kind eq "ring"} {
        # Join drain to source, since every terminal of a ring unit is on vss
        rect metal2 [expr {$x0 - $half_width}] [expr {$y0 - 0.3}] [expr {$x0 + $half_width}] [expr {$y0 + $diffusion_top - 0.1}]
    } else {
        # Stack the drain up to TopMetal1
        rect metal2 [expr {$x0 - $half_width}] [expr {$y0 + 0.2}] [expr {$x0 + $half_width}] [expr {$y0 + $diffusion_top - 0.1}]
        foreach layer {via2 via3 via4 via5} {
            rect $layer [expr {$x0 - 1.0}] [expr {$y0 + 0.35}] [expr {$x0 + 1.0}] [expr {$y0 + $diffusion_top - 0.25}]
        }
    }
    if {$kind ne "unit"} {
        # Tie the gate to the first source column
        set x [expr {$x0 - $unit_fingers / 2.0 * $finger_pitch}]
        rect metal1 [expr {$x - 0.15}] [expr {$y0 + $column_top - 0.05}] [expr {$x + 0.15}] [expr {$y0 + $gate_bar_top}]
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

# Run each gate from its unit up to its track
set track_reach [dict create]
foreach unit $layout_units {
    lassign $unit c r side segment
    if {$segment eq "dummy"} { continue }
    set net gate_$side$segment
    set track [lsearch -exact [dict get $row_tracks $r] $net]
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y + $first_track + $track * $track_pitch}]
    rect metal1 [expr {$x - 0.18}] [expr {$r * $pitch_y + $gate_bar_bottom}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    set key "$r $net"
    if {![dict exists $track_reach $key] || [dict get $track_reach $key] < $x} {
        dict set track_reach $key $x
    }
}

# Draw the tracks out to their edge buses
set bus_low [dict create]
set bus_high [dict create]
dict for {key reach} $track_reach {
    lassign $key r net
    set track [lsearch -exact [dict get $row_tracks $r] $net]
    set y [expr {$r * $pitch_y + $first_track + $track * $track_pitch}]
    set xb [bus_x $net]
    rect metal2 [expr {$xb - $bus_width / 2.0}] [expr {$y - $track_width / 2.0}] [expr {$reach + 0.18}] [expr {$y + $track_width / 2.0}]
    rect via2 [expr {$xb - 0.15}] [expr {$y - 0.12}] [expr {$xb + 0.15}] [expr {$y + 0.12}]
    if {![dict exists $bus_low $net] || [dict get $bus_low $net] > $y} { dict set bus_low $net $y }
    if {![dict exists $bus_high $net] || [dict get $bus_high $net] < $y} { dict set bus_high $net $y }
}

# Draw the shields into the vss strap
dict for {r tracks} $row_tracks {
    set y [expr {$r * $pitch_y + $first_track + [lsearch -exact $tracks shield] * $track_pitch}]
    rect metal2 $array_left [expr {$y - $track_width / 2.0}] $array_right [expr {$y + $track_width / 2.0}]
}

# Strap the drains of each core column on TopMetal1, and join each side in a comb
set drain_width 3.0
set comb_height 8.0
set drain_p_bottom [expr {$array_top + 2.0}]
set drain_n_top [expr {$array_bottom - 2.0}]
set core_top_drain [expr {$core_rows * $pitch_y + $diffusion_top}]
set core_bottom_drain [expr {$pitch_y + 0.2}]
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
rect metal6 $comb_left $drain_p_bottom $comb_right [expr {$drain_p_bottom + $comb_height}]
rect metal6 $comb_left [expr {$drain_n_top - $comb_height}] $comb_right $drain_n_top
port_label drain_p metal6 $comb_left $drain_p_bottom $comb_right [expr {$drain_p_bottom + $comb_height}]
port_label drain_n metal6 $comb_left [expr {$drain_n_top - $comb_height}] $comb_right $drain_n_top

# Return the sources on the right-hand strap, Metal1 to Metal5
set strap_left $array_right
set strap_right [expr {$array_right + 12.0}]
set strap_bottom [expr {$tap_bottom}]
set strap_top [expr {($rows - 1) * $pitch_y + $diffusion_top}]
rect metal1 $strap_left $strap_bottom [expr {$strap_left + 2.0}] $strap_top
rect via1 [expr {$strap_left + 0.3}] [expr {$strap_bottom + 0.3}] [expr {$strap_left + 1.7}] [expr {$strap_top - 0.3}]
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $strap_left $strap_bottom $strap_right $strap_top
}
foreach layer {via2 via3 via4} {
    rect $layer [expr {$strap_left + 0.3}] [expr {$strap_bottom + 0.3}] [expr {$strap_right - 0.3}] [expr {$strap_top - 0.3}]
}
port_label vss metal5 $strap_left $strap_bottom $strap_right $strap_top

# Place the gate-to-ground switches beside the buses, side p by its capacitors below the array and side n above
set switch_right [expr {[bus_x gate_n5] - 2.0}]
set switch_finger_pitch [expr {$switch_length + 0.38}]
set switch_top [expr {$switch_finger_width / 2.0 - 0.095}]
set switch_bottom [expr {-$switch_finger_width / 2.0 - 0.095}]
set widest_half [expr {(1 << ($segments - 1)) * $switch_finger_pitch / 2.0 + 0.12}]
set switch_step 6.0
set switch_low 0
set switch_high 0
for {set k 0} {$k < $segments} {incr k} {
    set fingers [expr {1 << $k}]
    set half [expr {$fingers * $switch_finger_pitch / 2.0 + 0.12}]
    set x0 [expr {$switch_right - $half}]
    set switch_y [dict create \
        p [expr {$drain_n_top - $comb_height - 4.0 - $k * $switch_step}] \
        n [expr {$drain_p_bottom + $comb_height + 4.0 + $k * $switch_step}]]
    set hold_x [expr {$switch_right - 2 * $widest_half - 3.0 - $k * $bus_pitch}]
    foreach side {p n} {
        set y0 [dict get $switch_y $side]
        place [lindex $switch_cells $k] $x0 $y0

        # Tie the substrate under the switch
        rect psd [expr {$x0 - $half + 0.05}] [expr {$y0 + $switch_bottom - 0.825}] [expr {$x0 + $half - 0.05}] [expr {$y0 + $switch_bottom - 0.505}]
        rect psc [expr {$x0 - $half + 0.25}] [expr {$y0 + $switch_bottom - 0.825}] [expr {$x0 + $half - 0.25}] [expr {$y0 + $switch_bottom - 0.505}]
        rect metal1 [expr {$x0 - $half}] [expr {$y0 + $switch_bottom - 0.865}] [expr {$switch_right + 1.4}] [expr {$y0 + $switch_bottom - 0.465}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$x0 + ($i - $fingers / 2.0) * $switch_finger_pitch}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$x - 0.08}] [expr {$y0 + $switch_bottom - 0.505}] [expr {$x + 0.08}] [expr {$y0 + $switch_bottom + 0.195}]
            } else {
                rect via1 [expr {$x - 0.1}] [expr {$y0 + $switch_bottom + 0.195}] [expr {$x + 0.1}] [expr {$y0 + $switch_top - 0.205}]
                rect metal2 [expr {$x - 0.12}] [expr {$y0 + $switch_bottom + 0.145}] [expr {$x + 0.12}] [expr {$y0 + $switch_top + 0.995}]
            }
        }
        set switch_low [expr {min($switch_low, $y0 + $switch_bottom - 0.865)}]
        set switch_high [expr {max($switch_high, $y0 + $switch_bottom - 0.465)}]

        # Run the switch drain to its bus
        set net gate_$side$k
        set xb [bus_x $net]
        set y [expr {$y0 + $switch_top + 0.795}]
        rect metal2 [expr {$x0 - $half}] [expr {$y - 0.2}] [expr {$xb + $bus_width / 2.0}] [expr {$y + 0.2}]
        rect via2 [expr {$xb - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
        if {[dict get $bus_low $net] > $y} { dict set bus_low $net $y }
        if {[dict get $bus_high $net] < $y} { dict set bus_high $net $y }

        # Take the gate bar out to the hold line
        rect metal1 [expr {$hold_x - 0.2}] [expr {$y0 + $switch_top + 0.115}] [expr {$x0 - $half + 0.2}] [expr {$y0 + $switch_top + 0.315}]
        rect via1 [expr {$hold_x - 0.12}] [expr {$y0 + $switch_top + 0.095}] [expr {$hold_x + 0.12}] [expr {$y0 + $switch_top + 0.335}]
        rect metal2 [expr {$hold_x - 0.22}] [expr {$y0 + $switch_top - 0.005}] [expr {$hold_x + 0.22}] [expr {$y0 + $switch_top + 0.435}]
        rect via2 [expr {$hold_x - 0.15}] [expr {$y0 + $switch_top + 0.065}] [expr {$hold_x + 0.15}] [expr {$y0 + $switch_top + 0.365}]
    }

    # Join both switches of segment k on hold_k
    set low [expr {[dict get $switch_y p] + $switch_top - 0.105}]
    set high [expr {[dict get $switch_y n] + $switch_top + 0.535}]
    rect metal3 [expr {$hold_x - 0.25}] $low [expr {$hold_x + 0.25}] $high
    port_label hold$k metal3 [expr {$hold_x - 0.25}] $low [expr {$hold_x + 0.25}] $high
}

# Return the switch sources to the array's substrate ties
rect metal1 [expr {$switch_right + 0.4}] $switch_low [expr {$switch_right + 1.4}] $switch_high
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect metal1 [expr {$switch_right + 0.4}] [expr {$y + $tap_bottom}] $array_left [expr {$y + $tap_top}]
}

# Place the neutralising capacitors, side p under the drain_n comb and side n over the drain_p comb
set capacitor_gap 3.0
set x [expr {$comb_left + 2.0}]
for {set k 0} {$k < $segments} {incr k} {
    set side_length [lindex $capacitor_sides $k]
    set half [expr {$side_length / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    foreach side {p n} {
        if {$side eq "p"} {
            set yc [expr {$drain_n_top - $comb_height - 4.0 - $half}]
            set toward -1
        } else {
            set yc [expr {$drain_p_bottom + $comb_height + 4.0 + $half}]
            set toward 1
        }
        place [lindex $capacitor_cells $k] $xc $yc
        # Reach the bottom plate under the comb
        set comb_edge [expr {$yc - $toward * $half}]
        set comb_reach [expr {$comb_edge - $toward * 6.0}]
        rect metal5 [expr {$xc - $half}] [expr {min($comb_edge, $comb_reach)}] [expr {$xc + $half}] [expr {max($comb_edge, $comb_reach)}]
        set via_y [expr {$comb_edge - $toward * 5.0}]
        rect via5 [expr {$xc - $half + 0.3}] [expr {min($via_y, $comb_reach + $toward * 0.3)}] [expr {$xc + $half - 0.3}] [expr {max($via_y, $comb_reach + $toward * 0.3)}]
        # Bring the top plate out away from the comb, down to Metal4, and across to the bus
        set pad_y [expr {$yc + $toward * ($half + 3.0 + 2.5 * $k)}]
        rect metal6 [expr {$xc - 0.82}] [expr {min($yc, $pad_y)}] [expr {$xc + 0.82}] [expr {max($yc, $pad_y)}]
        rect metal6 [expr {$xc - 1.0}] [expr {$pad_y - 1.0}] [expr {$xc + 1.0}] [expr {$pad_y + 1.0}]
        rect via5 [expr {$xc - 0.5}] [expr {$pad_y - 0.5}] [expr {$xc + 0.5}] [expr {$pad_y + 0.5}]
        rect via4 [expr {$xc - 0.5}] [expr {$pad_y - 0.5}] [expr {$xc + 0.5}] [expr {$pad_y + 0.5}]
        set net gate_$side$k
        set xb [bus_x $net]
        rect metal4 [expr {$xb - $bus_width / 2.0}] [expr {$pad_y - 0.3}] [expr {$xc + 0.6}] [expr {$pad_y + 0.3}]
        rect via3 [expr {$xb - 0.2}] [expr {$pad_y - 0.2}] [expr {$xb + 0.2}] [expr {$pad_y + 0.2}]
        if {[dict get $bus_low $net] > $pad_y} { dict set bus_low $net $pad_y }
        if {[dict get $bus_high $net] < $pad_y} { dict set bus_high $net $pad_y }
    }
    set x [expr {$x + 2 * $half + $capacitor_gap}]
}

# Draw the edge buses and label them
foreach net $gate_nets {
    set xb [bus_x $net]
    set low [expr {[dict get $bus_low $net] - 0.4}]
    set high [expr {[dict get $bus_high $net] + 0.4}]
    rect metal3 [expr {$xb - $bus_width / 2.0}] $low [expr {$xb + $bus_width / 2.0}] $high
    port_label $net metal3 [expr {$xb - $bus_width / 2.0}] $low [expr {$xb + $bus_width / 2.0}] $high
}

# Write the GDS
select top cell
expand
gds write $gds_file
puts "output_array: wrote $gds_file"
quit -noprompt
