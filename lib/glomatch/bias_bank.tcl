# glomatch bias bank

namespace eval glomatch::bias_bank {
    # Word rows, row pitch and foot height in um
    variable words 9
    variable pitch 7.77
    variable foot $::glomatch::sl_driver::height

    # Metal3 lines at the right edge, row-relative bottom and top edges in um
    # They meet the MLSA's stubs SP (or MLS) and XB.
    variable drain_line {1.155 1.355}
    variable source_line {6.90 7.10}

    # Metal3 lanes kept free across the bank in every row, for the block's MLSO and VDDML
    variable free_lanes {{3.40 3.60} {4.87 5.07}}

    # Metal3 straps from VDDSA to the MB column's rail, row-relative bottom edges in um
    variable strap_levels {2.20 5.90}

    # Arrays of the foot: name, type, width of one device, length and fingers in um, gate net and each device's nets
    # Devices of one entry share a gate and sit in one matched array between two dummies.
    # Each device's nets are drain and source, or drain alone where the sources are a rail.
    variable arrays {
        pd_low      nmos 0.3  0.13 1 {PD}    {{PDB} {VRES}}
        clamps      nmos 0.5  0.13 1 {PD}    {{IBIAS} {IFB}}
        series      nmos 2    0.13 1 {PDB}   {{VBIAS IBIAS} {VFB IFB}}
        replica     nmos 0.6  0.13 4 {VRES}  {{VRES}}
        pd_high     pmos 0.6  0.13 1 {PD}    {{PDB}}
        pull_ups    pmos 0.5  0.13 1 {PDB}   {{VBIAS} {VFB}}
        switch_copy pmos 0.5  0.13 1 {VSS}   {{MASTER}}
        master      pmos 0.5  0.5  1 {VBIAS} {{VBIAS MASTER}}
        fb_master   pmos 0.15 0.13 1 {VFB}   {{VFB}}
        replica_feed pmos 2.6 0.5  1 {VBIAS} {{VRES}}
    }

    # Arrays and nets of the conventional bank
    # It has no feedback master, no replica and a single device in each pull-up, series and clamp array.
    variable conventional {
        pd_low      nmos 0.3  0.13 1 {PD}    {{PDB}}
        clamps      nmos 0.5  0.13 1 {PD}    {{IBIAS}}
        series      nmos 2    0.13 1 {PDB}   {{VBIAS IBIAS}}
        pd_high     pmos 0.6  0.13 1 {PD}    {{PDB}}
        pull_ups    pmos 0.5  0.13 1 {PDB}   {{VBIAS}}
        switch_copy pmos 0.5  0.13 1 {VSS}   {{MASTER}}
        master      pmos 0.5  0.5  1 {VBIAS} {{VBIAS MASTER}}
    }

    # MB, one device a word, total width, length and fingers
    variable output {2 0.5 4}

    # Decoupling rows: net, type, finger width and length in um, fingers
    # Each row is one device, and the rows stack from the foot up in this order. The 1 um channels
    # charge within the kick's edge, where 5 um ones hold only a third of their capacitance at 1 GHz
    # in the kit's NQS model. VRES carries 312 um2, since the switch lines beside its track in the
    # MLSA column kick it at every edge.
    variable decoupling {
        VFB   pmos 10   1 20
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
        VRES  nmos 12.5 1 25
    }

    # Decoupling rows of the conventional bank
    # Its VBIAS carries about the active bank's whole decoupling area, which also fills its tile to the
    # kit's diffusion density.
    variable conventional_decoupling {
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
        VBIAS pmos 10   1 25
    }

    # Widening of each decoupling strip's Metal1 on either side in um
    variable strip_widening 0.30

    # Channel tracks, bottom to top
    # The lower copies serve the NMOS row below and the upper copies the turned PMOS row above,
    # so that no riser from one row crosses a riser from the other. Spines and jumpers join the copies.
    variable lower_tracks {IBIAS IFB PD PDB VBIAS VFB VRES}
    variable upper_tracks {VRES VFB VBIAS PDB PD MASTER VSS}

    # Spacings in um
    # Arrays stand this far apart outside their wells, which leaves room for the escapes beside each.
    variable track_pitch 0.50
    variable spine_pitch 0.60
    variable array_gap 0.80
    variable ring_width 0.50
    variable ring_space 0.40
    variable edge_margin 0.05

    # Keep other n-wells this far from the right edge, as the MLSA's VDDML well comes within 0.21 um of its left edge
    variable well_keepout 1.65

    # Box that the ring encloses, set by the last drawing
    variable inner_box {}
}

# Paint one rectangle in um
proc glomatch::bias_bank::paint {layer x0 y0 x1 y1} {
    glomatch::tcam::paint_um $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Paint a square via cut centred on a point
proc glomatch::bias_bank::cut {layer x y} {
    paint $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop Metal2 onto Metal1 at a point
proc glomatch::bias_bank::via1 {x y} {
    cut via1 $x $y
    paint metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    paint metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
}

# Join Metal2 to Metal3 at a point
proc glomatch::bias_bank::via2 {x y} {
    cut via2 $x $y
    paint metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    paint metal3 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
}

# Stack Metal1 to Metal3 at a point, with Metal2 of the minimum area
proc glomatch::bias_bank::stack {x y} {
    via1 $x $y
    via2 $x $y
    paint metal2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
}

# Run a vertical Metal2 line of 0.2 um
# Lengthen a short one to keep the Metal2 minimum area of 0.144 um2.
proc glomatch::bias_bank::riser {x y0 y1} {
    set low [expr {min($y0, $y1) - 0.15}]
    set high [expr {max($y0, $y1) + 0.15}]
    set short [expr {0.72 - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2}]
        set high [expr {$high + $short / 2}]
    }
    paint metal2 [expr {$x - 0.10}] $low [expr {$x + 0.10}] $high
}

# Run a horizontal Metal3 line of 0.2 um from its bottom edge
proc glomatch::bias_bank::line {y x0 x1} {
    paint metal3 $x0 $y $x1 [expr {$y + 0.20}]
}

# Test whether a rectangle in um crosses a row's free lanes
proc glomatch::bias_bank::in_lane {y0 y1} {
    variable free_lanes
    variable foot
    variable pitch
    variable words
    for {set word 0} {$word < $words} {incr word} {
        set base [expr {$foot + $word * $pitch}]
        foreach lane $free_lanes {
            lassign $lane l0 l1
            if {$y1 > $base + $l0 - 0.30 && $y0 < $base + $l1 + 0.30} {
                return 1
            }
        }
    }
    return 0
}

# Read the port labels of a cell file, in grid units
proc glomatch::bias_bank::labels_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp -line {^magscale\s+1\s+2\s*$} $text] ? 1 : 2}]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^flabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend result [list $name $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
        }
    }
    return $result
}

# Paint a generated cell at an offset in um, turned upside down on request
# Returns its layers and labels in um, moved to where they were painted.
proc glomatch::bias_bank::insert {path dx dy {turn 0}} {
    set move {{rect dx dy turn} {
        lassign [lmap value $rect {expr {$value * $::glomatch::grid_um}}] x0 y0 x1 y1
        if {$turn} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }}
    set layers [dict create]
    dict for {layer rects} [glomatch::device::read_mag $path] {
        if {$layer in {labels properties}} {
            continue
        }
        foreach rect $rects {
            set moved [apply $move $rect $dx $dy $turn]
            paint $layer {*}$moved
            dict lappend layers $layer $moved
        }
    }
    set labels [dict create]
    foreach item [labels_of $path] {
        lassign $item name layer rect
        dict set labels $name [list $layer [apply $move $rect $dx $dy $turn]]
    }
    return [dict create layers $layers labels $labels]
}

# Rectangle of a placed cell's port
proc glomatch::bias_bank::port_rect {placed name} {
    return [lindex [dict get $placed labels $name] 1]
}

# Centre of a rectangle in um
proc glomatch::bias_bank::middle {rect axis} {
    lassign $rect x0 y0 x1 y1
    return [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
}

# Run a Metal2 riser from a point to a channel track and note the track's reach
proc glomatch::bias_bank::land {net copy x y} {
    variable tracks
    variable reach
    set key $net,$copy
    if {![dict exists $tracks $key]} {
        return -code error "glomatch: the bias bank has no $copy track for $net"
    }
    set level [expr {[dict get $tracks $key] + 0.10}]
    riser $x $y $level
    via2 $x $level
    dict lappend reach $key $x
}

# Join a device's Metal2 bar to its track, beside the device
# Run the bar out past the device's side, so that the riser clears the other bar.
proc glomatch::bias_bank::escape {rect net copy side distance} {
    lassign $rect x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    if {$side eq "left"} {
        set x [expr {$x0 - $distance}]
        paint metal2 [expr {$x - 0.10}] $y0 $x0 $y1
    } else {
        set x [expr {$x1 + $distance}]
        paint metal2 $x1 $y0 [expr {$x + 0.10}] $y1
    }
    land $net $copy $x $y
}

# Join a gate bar to its track
# Put the via's Metal1 on the bar's outer side, away from the device's strips.
proc glomatch::bias_bank::gate {rect net copy outward} {
    lassign $rect x0 y0 x1 y1
    set x [middle $rect x]
    if {$outward eq "up"} {
        set y [expr {$y0 + 0.15}]
        paint metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + 0.42}]
    } else {
        set y [expr {$y1 - 0.15}]
        paint metal1 [expr {$x - 0.13}] [expr {$y1 - 0.42}] [expr {$x + 0.13}] $y1
    }
    via1 $x $y
    land $net $copy $x $y
}

# Tie a shared source bar to the device's rail through its strip contacts
# Widen a one-strip bar to the Metal2 minimum area, since the array draws it only as wide as the strip.
proc glomatch::bias_bank::tie_sources {placed bar rail} {
    lassign $bar bx0 by0 bx1 by1
    lassign $rail rx0 ry0 rx1 ry1
    if {($bx1 - $bx0) * ($by1 - $by0) < 0.15} {
        set x [expr {($bx0 + $bx1) / 2.0}]
        set half [expr {0.16 / ($by1 - $by0) / 2.0}]
        paint metal2 [expr {$x - $half}] $by0 [expr {$x + $half}] $by1
    }
    foreach cut [glomatch::device::rects_of [dict get $placed layers] via1] {
        set x [middle $cut x]
        set y [middle $cut y]
        if {$y < $by0 || $y > $by1 || $x < $bx0 || $x > $bx1} {
            continue
        }
        if {$ry1 < $y} {
            paint metal1 [expr {$x - 0.13}] [expr {$ry1 - 0.10}] [expr {$x + 0.13}] $y
        } else {
            paint metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ry0 + 0.10}]
        }
    }
}

# Generate the foot's matched arrays
# Returns a list of entries: key, type, path and the nets of each device.
proc glomatch::bias_bank::generate_arrays {name table dir} {
    set result {}
    foreach {key type width length fingers gate nets} $table {
        set count [llength $nets]
        set sources [expr {[llength [lindex $nets 0]] == 2 ? "separate" : "shared"}]
        set path [glomatch::matched_array ${name}_$key -type $type -w $width -l $length -fingers $fingers \
            -count $count -pitch min -sources $sources -dir $dir]
        lappend result [list $key $type $path $gate $nets $sources]
    }
    return $result
}

# Size of a generated cell in um, with some layers left out on request
proc glomatch::bias_bank::cell_box {path {skip {}}} {
    set rects {}
    dict for {layer list} [glomatch::device::read_mag $path] {
        if {$layer ni [concat labels properties $skip]} {
            set rects [concat $rects $list]
        }
    }
    return [lmap value [glomatch::device::bbox $rects] {expr {$value * $::glomatch::grid_um}}]
}

# Route one placed array to the channel
# Escape the first device's bars to the left and the last device's to the right.
proc glomatch::bias_bank::route_array {placed entry copy outward} {
    lassign $entry key type path gate nets sources
    set count [llength $nets]
    set body [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    set rail [port_rect $placed $body]

    # Join the gate bar
    gate [port_rect $placed G] $gate $copy $outward

    # Join drains and sources
    set index 1
    foreach device $nets {
        set side [expr {$count == 2 && $index == 1 ? "left" : "right"}]
        if {$count == 1} {
            set side right
        }
        lassign $device drain source
        escape [port_rect $placed D$index] $drain $copy $side 0.45
        if {$sources eq "separate"} {
            set away [expr {$count == 1 ? "left" : $side}]
            set distance [expr {$count == 1 ? 0.45 : 0.95}]
            escape [port_rect $placed S$index] $source $copy $away $distance
        }
        incr index
    }

    # Tie shared sources to the rail
    if {$sources eq "shared"} {
        tie_sources $placed [port_rect $placed S] $rail
    }
}

# Place the tracks of the channel above a level
# Skip the heights of the rows' free lanes.
proc glomatch::bias_bank::place_tracks {bottom nets copy} {
    variable tracks
    variable track_pitch
    set y $bottom
    foreach net $nets {
        while {[in_lane $y [expr {$y + 0.20}]]} {
            set y [expr {$y + $track_pitch}]
        }
        dict set tracks $net,$copy $y
        set y [expr {$y + $track_pitch}]
    }
    return $y
}

# Paint every track over its reach
proc glomatch::bias_bank::paint_tracks {extra} {
    variable tracks
    variable reach
    dict for {key y} $tracks {
        set xs {}
        if {[dict exists $reach $key]} {
            set xs [dict get $reach $key]
        }
        if {[dict exists $extra $key]} {
            set xs [concat $xs [dict get $extra $key]]
        }
        if {[llength $xs] == 0} {
            continue
        }
        set xs [lsort -real $xs]
        line $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

# Keep the tracks that a kind of bank uses, in the channel's order
proc glomatch::bias_bank::used_tracks {order entries type} {
    set used {}
    foreach entry $entries {
        lassign $entry key entry_type path gate nets
        if {$entry_type ne $type} {
            continue
        }
        lappend used $gate
        foreach device $nets {
            set used [concat $used $device]
        }
    }
    set result {}
    foreach net $order {
        if {$net in $used} {
            lappend result $net
        }
    }
    return $result
}

# Place one row of the foot
# NMOS arrays stand on their rail, and PMOS arrays are turned to hang from theirs.
proc glomatch::bias_bank::place_row {entries type x level} {
    variable array_gap
    set placed {}
    set cursor $x
    set height 0
    foreach entry $entries {
        if {[lindex $entry 1] eq $type} {
            lassign [cell_box [lindex $entry 2]] x0 y0 x1 y1
            set height [expr {max($height, $y1)}]
        }
    }
    foreach entry $entries {
        lassign $entry key entry_type path
        if {$entry_type ne $type} {
            continue
        }
        lassign [cell_box $path nwell] x0 y0 x1 y1
        set dx [expr {$cursor - $x0}]
        set turn [expr {$type eq "pmos"}]
        set dy [expr {$turn ? $level + $height : $level}]
        lappend placed [list $entry [insert $path $dx $dy $turn]]
        set cursor [expr {$x1 + $dx + $array_gap}]
    }
    return [list $placed [expr {$cursor - $array_gap}] $height]
}

# Bounding box of a row's layers
proc glomatch::bias_bank::row_box {placed {only {}}} {
    set rects {}
    foreach item $placed {
        dict for {layer list} [dict get [lindex $item 1] layers] {
            if {$only eq {} || $layer in $only} {
                set rects [concat $rects $list]
            }
        }
    }
    return [glomatch::device::bbox $rects]
}

# Draw a decoupling row of one device
# Returns the gate bar and the device's x extent.
proc glomatch::bias_bank::decoupling_row {type width length fingers x base rail_top dir} {
    variable strip_widening
    set grid $::glomatch::grid_um
    set geometry [glomatch::device::generate $type $width $length $fingers [file join $dir .glomatch_decoupling]]
    lassign [dict get $geometry body] bx0 by0 bx1 by1
    set dx [expr {[glomatch::to_grid $x] - $bx0}]
    set dy [expr {[glomatch::to_grid $base] - $by0}]
    glomatch::device::place $geometry $dx $dy

    # Run every strip down to the rail below
    # Widen each strip over the gates' edges as well, which adds Metal1 for the tile's density and
    # gate capacitance to the decoupling. Stop short of the gate pads at the top.
    foreach strip [dict get $geometry strips] {
        lassign [lmap value [glomatch::device::shift $strip $dx $dy] {expr {$value * $grid}}] sx0 sy0 sx1 sy1
        paint metal1 $sx0 [expr {$rail_top - 0.10}] $sx1 [expr {$sy0 + 0.05}]
        paint metal1 [expr {$sx0 - $strip_widening}] [expr {$rail_top - 0.10}] [expr {$sx1 + $strip_widening}] [expr {$sy1 - 0.20}]
    }

    # Join the gate pads in one bar
    set pads {}
    foreach pad [dict get $geometry pads] {
        lappend pads [lmap value [glomatch::device::shift $pad $dx $dy] {expr {$value * $grid}}]
    }
    lassign [glomatch::device::bbox $pads] px0 py0 px1 py1
    set bar [list $px0 $py0 $px1 [expr {$py0 + 0.30}]]
    paint metal1 {*}$bar
    set diffusion [lmap value [glomatch::device::bbox [concat \
        [glomatch::device::rects_of [dict get $geometry layers] pdiff] \
        [glomatch::device::rects_of [dict get $geometry layers] ndiff]]] {expr {$value * $grid}}]
    lassign $diffusion dx0 dy0 dx1 dy1
    return [list $bar [expr {$bx0 * $grid + $dx * $grid}] [expr {$bx1 * $grid + $dx * $grid}] \
        [expr {$dy1 + $dy * $grid}]]
}

# Draw a tap rail in um
proc glomatch::bias_bank::tap_rail {type x0 y0 x1 y1} {
    glomatch::rows::rail $type [list [glomatch::to_grid $x0] [glomatch::to_grid $y0] \
        [glomatch::to_grid $x1] [glomatch::to_grid $y1]]
}

# Draw one bank of either kind
proc glomatch::bias_bank::draw {name kind dir} {
    variable words
    variable pitch
    variable foot
    variable arrays
    variable conventional
    variable output
    variable decoupling
    variable conventional_decoupling
    variable lower_tracks
    variable upper_tracks
    variable track_pitch
    variable spine_pitch
    variable ring_width
    variable ring_space
    variable edge_margin
    variable well_keepout
    variable drain_line
    variable source_line
    variable strap_levels
    variable tracks
    variable reach
    variable inner_box
    set path [file join $dir $name.mag]
    set tracks [dict create]
    set reach [dict create]

    # Generate the arrays
    set table [expr {$kind eq "active" ? $arrays : $conventional}]
    set entries [generate_arrays $name $table $dir]
    lassign $output mb_width mb_length mb_fingers
    set mb_path [glomatch::matched_array ${name}_mb -type pmos -w $mb_width -l $mb_length -fingers $mb_fingers \
        -count $words -pitch $pitch -sources separate -direction column -dir $dir]
    set rows {}
    foreach {net type width length fingers} [expr {$kind eq "active" ? $decoupling : $conventional_decoupling}] {
        lappend rows [list $net $type $width $length $fingers]
    }

    # Generate the decoupling devices before the cell opens
    # The kit generator draws in a cell of its own, and the device cache keeps the result.
    set scratch [file join $dir .glomatch_$name]
    try {
        foreach row $rows {
            lassign $row net type width length fingers
            glomatch::device::generate $type $width $length $fingers $scratch
        }
    } finally {
        file delete -force $scratch
    }

    # Start the cell empty
    glomatch::rows::fresh_cell $name

    # Set the margins inside the ring
    set inner [expr {$edge_margin + $ring_width + $ring_space}]
    set ring_middle [expr {$edge_margin + $ring_width / 2.0}]
    set jumpers [dict create PDB [expr {$inner + 0.30}] PD [expr {$inner + 0.80}]]
    set cells_x [expr {$inner + 1.60}]

    # Place the NMOS row on its rail
    lassign [place_row $entries nmos $cells_x $inner] nmos_row nmos_x1
    lassign [row_box $nmos_row] nx0 ny0 nx1 ny1
    tap_rail nmos $cells_x $inner $nmos_x1 [expr {$inner + 0.50}]
    paint metal1 $ring_middle $inner $cells_x [expr {$inner + 0.50}]
    set vss_port [list $cells_x $inner $nmos_x1 [expr {$inner + 0.50}]]

    # Stack the channel's tracks
    set lower [used_tracks $lower_tracks $entries nmos]
    set upper [used_tracks $upper_tracks $entries pmos]
    set top [place_tracks [expr {$ny1 + 0.45}] $lower lower]
    set top [place_tracks $top $upper upper]
    set channel_top [expr {$top - $track_pitch + 0.20 + 0.45}]

    # Hang the PMOS row from its rail above the channel
    lassign [place_row $entries pmos $cells_x $channel_top] pmos_row pmos_x1 pmos_height
    set rail_top [expr {$channel_top + $pmos_height}]
    lassign [row_box $pmos_row nwell] wx0 wy0 wx1 wy1

    # Keep the tap inside the well by its enclosure, and run the rail's Metal1 over the whole row
    tap_rail pmos [expr {$cells_x + 0.40}] [expr {$rail_top - 0.50}] [expr {$pmos_x1 - 0.40}] $rail_top
    paint metal1 $cells_x [expr {$rail_top - 0.50}] $pmos_x1 $rail_top
    set vddsa_port [list $cells_x [expr {$rail_top - 0.50}] $pmos_x1 $rail_top]

    # Route both rows to the channel
    foreach item $nmos_row {
        route_array [lindex $item 1] [lindex $item 0] lower up
    }
    foreach item $pmos_row {
        route_array [lindex $item 1] [lindex $item 0] upper down
    }

    # Join the two copies of PD and PDB at the left
    dict for {net x} $jumpers {
        foreach copy {lower upper} {
            set y [expr {[dict get $tracks $net,$copy] + 0.10}]
            via2 $x $y
            dict lappend reach $net,$copy $x
        }
        riser $x [expr {[dict get $tracks $net,lower] + 0.10}] [expr {[dict get $tracks $net,upper] + 0.10}]
    }

    # Tie the gate of the master's switch copy to the ring
    set y [expr {[dict get $tracks VSS,upper] + 0.10}]
    stack $ring_middle $y
    dict lappend reach VSS,upper $ring_middle

    # Stack the decoupling rows above the PMOS row
    # The PMOS rows share one n-well with the foot's PMOS row, and the NMOS row keeps the well spacing.
    set base [expr {$rail_top + 0.60}]
    set rail_y $rail_top
    set bars {}
    set cap_x1 $cells_x
    set cap_rails {}
    set vss_rails {}
    foreach row $rows {
        lassign $row net type width length fingers
        if {$type eq "nmos"} {
            set well_top [expr {$last_diffusion + 0.50}]
            set rail_bottom [expr {$well_top + 1.00}]
            set base [expr {$rail_bottom + 0.50 + 0.60}]
            set rail_y [expr {$rail_bottom + 0.50}]
        }
        lassign [decoupling_row $type $width $length $fingers $cells_x $base $rail_y $dir] bar x0 x1 diffusion_top
        set cap_x1 [expr {max($cap_x1, $x1)}]
        if {$type eq "nmos"} {
            tap_rail nmos $x0 $rail_bottom $x1 [expr {$rail_bottom + 0.50}]
            lappend vss_rails [list $x0 $rail_bottom $x1 [expr {$rail_bottom + 0.50}]]
        } else {
            set last_diffusion $diffusion_top
        }
        lappend bars [list $net $bar]
        lassign $bar bx0 by0 bx1 by1

        # Start the next PMOS row on a new rail
        set rail_bottom [expr {$by1 + 0.40}]
        set rail_y [expr {$rail_bottom + 0.50}]
        set base [expr {$rail_y + 0.60}]
        lappend cap_rails [list $x0 $rail_bottom $x1 $rail_y $type]
    }

    # Cover the PMOS rows with one well
    paint nwell [expr {min($wx0, $cells_x - 0.61)}] $wy0 [expr {max($wx1, $cap_x1 + 0.61)}] \
        [expr {$last_diffusion + 0.50}]

    # Place the spines right of the foot and the decoupling
    set spine_x [expr {max($cap_x1, $nmos_x1, $pmos_x1) + 0.90}]
    set spines [dict create VDDSA $spine_x]
    foreach net {VRES VFB VBIAS} {
        if {"$net,lower" in [dict keys $tracks]} {
            set spine_x [expr {$spine_x + $spine_pitch}]
            dict set spines $net $spine_x
        }
    }

    # Draw the PMOS rails between decoupling rows, and drop the last one unused
    set vddsa_top [expr {$rail_top - 0.25}]
    set count 0
    foreach rail [lrange $cap_rails 0 end-1] {
        incr count
        lassign $rail x0 y0 x1 y1 type
        set next [lindex $rows $count 1]
        if {$next ne "pmos"} {
            continue
        }
        tap_rail pmos $x0 $y0 $x1 $y1
        paint metal1 $x1 $y0 [expr {[dict get $spines VDDSA] + 0.15}] $y1
        via1 [dict get $spines VDDSA] [expr {($y0 + $y1) / 2.0}]
        set vddsa_top [expr {($y0 + $y1) / 2.0}]
    }

    # Join the foot's PMOS rail to the VDDSA spine
    paint metal1 $pmos_x1 [expr {$rail_top - 0.50}] [expr {[dict get $spines VDDSA] + 0.15}] $rail_top
    via1 [dict get $spines VDDSA] [expr {$rail_top - 0.25}]
    riser [dict get $spines VDDSA] [expr {$rail_top - 0.25}] $vddsa_top

    # Tie the NMOS decoupling rail to the ring
    foreach rail $vss_rails {
        lassign $rail x0 y0 x1 y1
        paint metal1 $ring_middle $y0 $x0 $y1
    }

    # Run each bias spine from its lower track to its highest gate bar
    set spine_tops [dict create]
    foreach item $bars {
        lassign $item net bar
        lassign $bar bx0 by0 bx1 by1
        set x [dict get $spines $net]
        paint metal1 $bx1 $by0 [expr {$x + 0.13}] $by1
        via1 $x [expr {($by0 + $by1) / 2.0}]
        dict set spine_tops $net [expr {($by0 + $by1) / 2.0}]
    }
    foreach net {VRES VFB VBIAS} {
        if {![dict exists $spines $net]} {
            continue
        }
        set x [dict get $spines $net]
        foreach copy {lower upper} {
            via2 $x [expr {[dict get $tracks $net,$copy] + 0.10}]
            dict lappend reach $net,$copy $x
        }
        riser $x [expr {[dict get $tracks $net,lower] + 0.10}] [dict get $spine_tops $net]
    }

    # Place the MB column with word 0 at the foot's top edge
    # Its first device's drain bar starts one pitch above the bottom dummy's slot.
    set mb_labels [labels_of $mb_path]
    set first {}
    foreach item $mb_labels {
        if {[lindex $item 0] eq "D1"} {
            set first [lmap value [lindex $item 2] {expr {$value * $::glomatch::grid_um}}]
        }
    }
    lassign [cell_box $mb_path] mx0 my0 mx1 my1
    set mb_x [expr {[dict get $spines VBIAS] + 0.70 - $mx0}]
    set mb_y [expr {$foot - [lindex $first 1]}]
    set column [insert $mb_path $mb_x $mb_y]
    set column_x1 [expr {$mx1 + $mb_x}]
    set width [expr {$column_x1 + $well_keepout}]

    # Join the MB gates to the VBIAS spine
    lassign [port_rect $column G] gx0 gy0 gx1 gy1
    set x [dict get $spines VBIAS]
    foreach word {0 4 8} {
        set y [expr {$foot + $word * $pitch + 2.90}]
        via1 $x $y
        paint metal1 $x [expr {$y - 0.15}] $gx1 [expr {$y + 0.15}]
    }
    set top_reach [expr {$foot + 8 * $pitch + 2.90}]
    riser $x [dict get $spine_tops VBIAS] $top_reach

    # Strap the column's rail to the VDDSA spine
    set rail_x [middle [port_rect $column VDD] x]
    set spine [dict get $spines VDDSA]
    set straps {}
    for {set word 0} {$word < $words} {incr word} {
        foreach level $strap_levels {
            set y [expr {$foot + $word * $pitch + $level}]
            if {$y < $rail_top || $y > $vddsa_top} {
                continue
            }
            via2 $spine [expr {$y + 0.10}]
            line $y [expr {$spine - 0.15}] [expr {$rail_x + 0.15}]
            stack $rail_x [expr {$y + 0.10}]
            lappend straps [format "%.3f %.3f %.3f %.3f" [expr {$spine - 0.15}] $y [expr {$rail_x + 0.15}] [expr {$y + 0.20}]]
        }
    }

    # Run each word's drain and source to the right edge
    set drains {}
    set sources {}
    for {set word 0} {$word < $words} {incr word} {
        set base [expr {$foot + $word * $pitch}]
        set index [expr {$word + 1}]
        lassign [port_rect $column D$index] dx0 dy0 dx1 dy1
        set y [expr {$base + [lindex $drain_line 0]}]
        via2 [middle [list $dx0 0 $dx1 0] x] [expr {$y + 0.10}]
        line $y [expr {$dx0 - 0.05}] $width
        lappend drains [list [expr {$width - 0.30}] $y $width [expr {$y + 0.20}]]
        lassign [port_rect $column S$index] sx0 sy0 sx1 sy1
        set y [expr {$base + [lindex $source_line 0]}]
        paint metal2 $sx0 $sy1 $sx1 [expr {$y + 0.35}]
        via2 [middle [list $sx0 0 $sx1 0] x] [expr {$y + 0.10}]
        line $y [expr {$sx0 - 0.05}] $width
        lappend sources [list [expr {$width - 0.30}] $y $width [expr {$y + 0.20}]]
    }

    # Paint the tracks, with the inputs to the left edge and the bias lines to the right edge
    set extra [dict create]
    foreach net {IBIAS IFB PD} {
        if {"$net,lower" in [dict keys $tracks]} {
            dict set extra $net,lower 0.15
        }
    }
    foreach net {VBIAS VFB VRES} {
        if {"$net,lower" in [dict keys $tracks]} {
            dict set extra $net,lower [expr {$width - 0.15}]
        }
    }
    paint_tracks $extra

    # Record the box that the ring encloses
    set top [expr {max($my1 + $mb_y, $last_diffusion + 0.50)}]
    foreach rail $cap_rails {
        set top [expr {max($top, [lindex $rail 1] - 0.40)}]
    }
    set inner_box [list $inner $inner $column_x1 $top]

    # Label the ports in the schematic's order
    set ports [dict create VDDSA [list metal1 $vddsa_port] VSS [list metal1 $vss_port]]
    foreach net {IBIAS IFB PD} {
        if {"$net,lower" in [dict keys $tracks]} {
            set y [dict get $tracks $net,lower]
            dict set ports $net [list metal3 [list 0 $y 0.30 [expr {$y + 0.20}]]]
        }
    }
    foreach net {VBIAS VFB VRES} {
        if {"$net,lower" in [dict keys $tracks]} {
            set y [dict get $tracks $net,lower]
            dict set ports $net [list metal3 [list [expr {$width - 0.30}] $y $width [expr {$y + 0.20}]]]
        }
    }
    for {set word 0} {$word < $words} {incr word} {
        dict set ports S$word [list metal3 [lindex $sources $word]]
    }
    for {set word 0} {$word < $words} {incr word} {
        dict set ports D$word [list metal3 [lindex $drains $word]]
    }
    set index 1
    dict for {net item} $ports {
        lassign $item layer rect
        glomatch::tcam::label_um $net $layer {*}$rect $index
        incr index
    }

    # Record the pitch and the VDDSA straps, which the block reaches from above on Metal4
    property glomatch_pitch "[format %.3f $width] $pitch"
    property glomatch_vddsa_straps [join $straps]
    return [glomatch::save_cell $path]
}

# Box that the guard ring encloses, in um, after a bank is drawn
proc glomatch::bias_bank::ring_box {} {
    variable inner_box
    if {$inner_box eq {}} {
        return -code error "glomatch: no bias bank has been drawn"
    }
    return $inner_box
}

# Check the options and draw one kind
proc glomatch::bias_bank::build {name kind arguments} {
    set dir [glomatch::cell_folder $name $arguments]
    return [draw $name $kind $dir]
}

# Draw the bias bank of the active-feedback block
# Usage: glomatch::bias_bank::active NAME -dir FOLDER
proc glomatch::bias_bank::active {name args} {
    return [build $name active $args]
}

# Draw the bias bank of the conventional block
# Usage: glomatch::bias_bank::conventional NAME -dir FOLDER
proc glomatch::bias_bank::conventional {name args} {
    return [build $name conventional $args]
}
