# glomatch TCAM cells and tiling

namespace eval glomatch::tcam {
    # Layer of the drivers' enable line
    variable driver_layer metal3

    # Cell pitch in um
    variable width 2.76
    variable height 7.77

    # Dummy word's extra load, total width and length in um
    # The width sets how long MLOFF trails the slowest matching word.
    variable dummy_load {2.4 1.0}

    # Match line and lower word line, bottom and top edges in um
    # The upper word line is the lower one mirrored about the match line.
    variable match_line {3.805 3.965}
    variable word_line {2.36 2.52}

    # Metal2 tracks, left and right edges in um
    variable tracks {
        BL  {0.17 0.37}
        SL  {0.725 0.925}
        VSS {1.28 1.48}
        SLB {1.835 2.035}
        BLB {2.39 2.59}
    }
}

# Paint one rectangle given in um
proc glomatch::tcam::paint_um {layer x0 y0 x1 y1} {
    glomatch::device::paint_rect $layer [list [glomatch::to_grid $x0] [glomatch::to_grid $y0] \
        [glomatch::to_grid $x1] [glomatch::to_grid $y1]]
}

# Paint in the lower or the mirrored upper half
# The upper half is the lower one mirrored about the match line, y' = height - y.
proc glomatch::tcam::paint_half {half layer x0 y0 x1 y1} {
    variable height
    if {$half eq "upper"} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    paint_um $layer $x0 $y0 $x1 $y1
}

# Label a net on metal in um
proc glomatch::tcam::label_um {name layer x0 y0 x1 y1 {port 0}} {
    box [glomatch::to_grid $x0]i [glomatch::to_grid $y0]i [glomatch::to_grid $x1]i [glomatch::to_grid $y1]i
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port > 0} {
        port make $port
    }
}

# Paint a square gate contact centred on a point
proc glomatch::tcam::gate_contact {half x y} {
    paint_half $half poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_half $half pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Draw one storage cell with its half of the compare stack
# The lower half holds D0 and the SLB stack, the upper half D1 and the SL stack.
# The dummy ties the word line and the data gate to VSS and keeps every other shape.
proc glomatch::tcam::draw_half {half dummy} {
    variable width
    variable word_line
    set p [list paint_half $half]

    # Tap the n-well under the VDD rail
    # Keep the contacts 90 nm in from the edge, so that the row above, whose rail abuts, keeps the contact space.
    {*}$p nsd 0 0 $width 0.32
    {*}$p nsc 0.15 0.09 [expr {$width - 0.15}] 0.25
    {*}$p metal1 0 0 $width 0.30
    {*}$p nwell -0.24 -0.24 [expr {$width + 0.24}] 1.26

    # Draw the pull-ups
    # Widen the diffusion to 0.30 um only 0.07 um clear of each gate, as poly-to-active needs.
    foreach {x0 x1} {0.66 0.96 1.23 1.53 1.80 2.10} {
        {*}$p pdiff $x0 0.65 $x1 0.95
    }
    {*}$p pdiff 0.96 0.725 1.23 0.875
    {*}$p pdiff 1.53 0.725 1.80 0.875
    {*}$p pdc 0.73 0.72 0.89 0.88
    {*}$p pdc 1.30 0.72 1.46 0.88
    {*}$p pdc 1.87 0.72 2.03 0.88

    # Draw the pull-downs and access devices
    {*}$p ndiff 0.12 1.91 0.42 2.21
    {*}$p ndiff 0.42 1.96 0.69 2.16
    {*}$p ndiff 0.69 1.91 2.07 2.21
    {*}$p ndiff 2.07 1.96 2.34 2.16
    {*}$p ndiff 2.34 1.91 2.64 2.21
    foreach {x0 x1} {0.19 0.35 0.76 0.92 1.30 1.46 1.84 2.00 2.41 2.57} {
        {*}$p ndc $x0 1.98 $x1 2.14
    }

    # Draw the inverter gates
    # The gate of the second inverter carries the storage node up to the data device.
    {*}$p poly 1.03 0.545 1.16 2.39
    if {$dummy} {
        {*}$p poly 1.60 0.545 1.73 2.39
    } else {
        {*}$p poly 1.60 0.545 1.73 3.16
    }

    # Cross-couple the inverters
    {*}$p poly 1.03 1.02 1.38 1.32
    {*}$p pc 1.15 1.09 1.31 1.25
    {*}$p poly 1.39 1.50 1.73 1.80
    {*}$p pc 1.46 1.57 1.62 1.73
    {*}$p metal1 0.71 0.67 0.92 1.98
    {*}$p metal1 0.71 1.98 0.97 2.14
    {*}$p metal1 0.71 1.57 1.62 1.73
    {*}$p metal1 1.46 1.52 1.62 1.78
    {*}$p metal1 1.84 0.67 2.05 1.98
    {*}$p metal1 1.79 1.98 2.05 2.14
    {*}$p metal1 1.10 1.09 2.05 1.25

    # Join the pull-ups to the rail
    {*}$p metal1 1.25 0 1.51 0.88

    # Draw the access gates and the word line
    foreach x {0.555 2.205} {
        {*}$p poly [expr {$x - 0.065}] 1.78 [expr {$x + 0.065}] 2.59
        gate_contact $half $x 2.44
    }
    {*}$p metal1 0 {*}[linsert $word_line 1 $width]

    # Drop the bit lines and VSS to Metal2
    # Stretch each pad to the Metal1 minimum area where its neighbours leave room.
    # Raise the VSS via 10 nm so that its pad clears the cross-coupling pad below.
    foreach {x0 x1} {0.17 0.37 2.39 2.59} {
        {*}$p via1 $x0 1.96 $x1 2.16
    }
    {*}$p via1 1.28 1.97 1.48 2.17
    {*}$p metal1 0.125 1.80 0.415 2.165
    {*}$p metal1 1.15 1.965 1.61 2.175
    {*}$p metal1 2.345 1.80 2.635 2.165

    # Draw the compare stack's source and data device
    # Keep the data device's full width 0.23 um past its gate before the search device narrows it.
    {*}$p ndiff 0.73 2.69 1.53 3.39
    {*}$p ndiff 0.88 3.39 1.38 3.885
    {*}$p ndc 0.80 2.76 1.46 2.92

    # Tie the dummy's data gate on the side away from the search-line contact
    if {$dummy && $half eq "lower"} {
        {*}$p poly 0.36 3.03 1.71 3.16
        gate_contact $half 0.51 3.095
        {*}$p metal1 0.38 2.735 0.75 3.225
    } elseif {$dummy} {
        {*}$p poly 0.55 3.03 1.90 3.16
        gate_contact $half 1.75 3.095
        {*}$p metal1 1.62 2.735 1.88 3.225
    } else {
        {*}$p poly 0.55 3.03 1.73 3.16
    }

    # Tap the substrate beside the stack
    {*}$p psd 1.97 2.66 2.57 3.10
    {*}$p psc 2.14 2.745 2.30 2.905

    # Join the stack's source, the tap and VSS
    {*}$p metal1 0.75 2.735 2.35 2.945
    {*}$p via1 1.28 2.74 1.48 2.94
    if {$dummy} {
        {*}$p metal1 0.95 2.45 1.20 2.80
    }

    # Draw the search-line device
    # The lower stack's gate reaches SLB on the right, the upper one's SL on the left.
    if {$half eq "lower"} {
        {*}$p poly 0.70 3.46 1.90 3.59
        gate_contact $half 1.75 3.52
        {*}$p metal1 1.62 3.415 2.08 3.625
        {*}$p via1 1.835 3.42 2.035 3.62
    } else {
        {*}$p poly 0.36 3.46 1.56 3.59
        gate_contact $half 0.51 3.52
        {*}$p metal1 0.38 3.415 0.97 3.625
        {*}$p via1 0.725 3.42 0.925 3.62
    }

    # Strap VSS on Metal3
    {*}$p via2 1.28 1.96 1.48 2.16
    {*}$p metal3 0 1.94 $width 2.18
}

# Draw a TCAM cell or the dummy cell
# Usage: glomatch::tcam::cell NAME -dir FOLDER [-dummy 0|1]
proc glomatch::tcam::cell {name args} {
    variable width
    variable height
    variable tracks
    variable match_line
    variable word_line
    set options [glomatch::options {dir . dummy 0 kit ihp-sg13g2} $args]
    glomatch::check_kit [dict get $options kit]
    glomatch::check_name $name
    set dir [dict get $options dir]
    set dummy [dict get $options dummy]
    if {$dummy ni {0 1}} {
        glomatch::fail "dummy '$dummy' must be 0 or 1"
    }
    if {![file isdirectory $dir]} {
        glomatch::fail "dir '$dir' is not a folder"
    }
    set path [file join $dir $name.mag]

    # Start the cell empty
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0

    # Draw both halves
    draw_half lower $dummy
    draw_half upper $dummy

    # Draw the match line
    # Stop it 0.1 um short of both edges, so that the tiling joins the cells of a word.
    lassign $match_line ml0 ml1
    paint_um metal1 0.10 $ml0 [expr {$width - 0.10}] $ml1
    paint_um ndc 1.05 $ml0 1.21 $ml1

    # Run the column lines up the cell
    dict for {net edges} $tracks {
        lassign $edges x0 x1
        paint_um metal2 $x0 0 $x1 $height
    }

    # Label the ports in the schematic's order
    set index 0
    label_um ML metal1 0.10 $ml0 0.60 $ml1 [incr index]
    foreach net {SL SLB BL BLB} {
        lassign [dict get $tracks $net] x0 x1
        label_um $net metal2 $x0 [expr {$height / 2 - 0.25}] $x1 [expr {$height / 2 + 0.25}] [incr index]
    }
    if {!$dummy} {
        lassign $word_line wl0 wl1
        label_um WL0 metal1 0.80 $wl0 1.30 $wl1 [incr index]
        label_um WL1 metal1 0.80 [expr {$height - $wl1}] 1.30 [expr {$height - $wl0}] [incr index]
    }

    # Label both VDD rails as one port
    # No Metal2 track is free to join the two rails inside the cell, so the array's strap joins them.
    label_um VDD metal1 0.10 0 0.60 0.30 [incr index]
    label_um VDD metal1 0.10 [expr {$height - 0.30}] 0.60 $height $index
    lassign [dict get $tracks VSS] x0 x1
    label_um VSS metal2 $x0 [expr {$height / 2 - 1.25}] $x1 [expr {$height / 2 - 0.75}] [incr index]

    # Name the storage nodes
    label_um d0 metal1 0.71 1.0 0.92 1.2
    label_um d0b metal1 1.84 1.4 2.05 1.6
    label_um d1 metal1 0.71 [expr {$height - 1.2}] 0.92 [expr {$height - 1.0}]
    label_um d1b metal1 1.84 [expr {$height - 1.6}] 2.05 [expr {$height - 1.4}]

    # Record the pitch for the tiling
    property glomatch_pitch "$width $height"

    # Save the cell
    return [glomatch::save_cell $path]
}

# Read a cell's pitch in um
# Stop when the cell has none, since tiling by its drawn extent would overlap the wells.
proc glomatch::tcam::pitch {cell folder} {
    glomatch::load_from $cell $folder
    if {[catch {property glomatch_pitch} pitch] || [llength $pitch] != 2} {
        glomatch::fail "cell $cell records no pitch (property glomatch_pitch)"
    }
    lassign $pitch width height
    if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        glomatch::fail "cell $cell records the pitch '$pitch', which must be two positive lengths in um"
    }
    return $pitch
}

# Place one instance with its origin at a point in um
proc glomatch::tcam::place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [glomatch::to_grid $x]i [glomatch::to_grid $y]i
    identify $name
}

# Tile the array into the edit cell
# Usage: glomatch::tcam::tile PARENT -dir FOLDER [-x X] [-y Y] [-words 8] [-columns 16]
# Places the drivers in the bottom row, words 0 to words-1 above them and the dummy word on top,
# each instance named as in the array netlist, and returns the places that the caller wires and labels.
proc glomatch::tcam::tile {parent args} {
    variable match_line
    set options [glomatch::options {dir . x 0 y 0 words 8 columns 16 cell tcam_cell dummy tcam_dummy driver sl_driver} $args]
    dict with options {}
    foreach {key value} [list words $words columns $columns] {
        if {![glomatch::is_count $value]} {
            glomatch::fail "$key '$value' must be a positive integer"
        }
    }
    foreach {key value} [list x $x y $y] {
        if {![regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value] || ![glomatch::on_grid [expr {abs($value)}]]} {
            glomatch::fail "$key '$value' must be a number of um on the $glomatch::grid_um um grid"
        }
    }

    # Read the pitches
    lassign [pitch $cell $dir] width height
    lassign [pitch $dummy $dir] dummy_width dummy_height
    lassign [pitch $driver $dir] driver_width driver_height
    if {$dummy_width != $width || $dummy_height != $height || $driver_width != $width} {
        glomatch::fail "cells $cell, $dummy and $driver must share the column pitch $width um, and $dummy the row pitch $height um"
    }

    # Place the drivers and the words
    load $parent -silent
    set rows {}
    for {set column 0} {$column < $columns} {incr column} {
        place $driver XD$column [expr {$x + $column * $width}] $y
    }
    for {set word 0} {$word <= $words} {incr word} {
        set row_y [expr {$y + $driver_height + $word * $height}]
        lappend rows $row_y
        set master [expr {$word < $words ? $cell : $dummy}]
        for {set column 0} {$column < $columns} {incr column} {
            place $master XW${word}C$column [expr {$x + $column * $width}] $row_y
        }

        # Bridge the match line between neighbours
        lassign $match_line ml0 ml1
        for {set column 1} {$column < $columns} {incr column} {
            set edge [expr {$x + $column * $width}]
            paint_um metal1 [expr {$edge - 0.10}] [expr {$row_y + $ml0}] [expr {$edge + 0.10}] [expr {$row_y + $ml1}]
        }
    }

    return [dict create x $x y $y width [expr {$columns * $width}] \
        height [expr {$driver_height + ($words + 1) * $height}] \
        pitch [list $width $height] driver_height $driver_height rows $rows]
}

# Label a port over a piece of its own metal
proc glomatch::tcam::port_um {name layer x0 y0 x1 y1 index} {
    paint_um $layer $x0 $y0 $x1 $y1
    label_um $name $layer $x0 $y0 $x1 $y1 $index
}

# Find a port label of a placed cell in um
proc glomatch::tcam::label_box {cell folder name} {
    glomatch::load_from $cell $folder

    # Park the box off the grid first
    # Batch Magic's findlabel only prints a missing label, so an unmoved box is the sign of one.
    box -1i -1i -1i -1i
    set parked [box values]
    if {[catch {findlabel $name}] || [set found [box values]] eq $parked || [llength $found] != 4} {
        glomatch::fail "cell $cell has no label $name"
    }
    return $found
}

# Draw the TCAM array
# Usage: glomatch::tcam::array NAME -dir FOLDER [-words 8] [-columns 16]
proc glomatch::tcam::array {name args} {
    variable tracks
    variable driver_layer
    variable match_line
    variable word_line
    set options [glomatch::options {dir . words 8 columns 16 kit ihp-sg13g2} $args]
    dict with options {}
    glomatch::check_kit $kit
    glomatch::check_name $name
    if {![file isdirectory $dir]} {
        glomatch::fail "dir '$dir' is not a folder"
    }
    set path [file join $dir $name.mag]

    # Read the driver's pins before the array is opened
    set key_box [label_box sl_driver $dir KEY]
    set enable_box [label_box sl_driver $dir SLEN]

    # Start the cell empty and tile it
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
    set tiling [tile $name -dir $dir -words $words -columns $columns]
    lassign [dict get $tiling pitch] width height
    set right [dict get $tiling width]
    set top [expr {[dict get $tiling height]}]
    set rows [dict get $tiling rows]
    set bottom [lindex $rows 0]

    # Join the VDD rails of every row at the right edge
    # A cell's two rails meet only through the rows above and below, so the strap joins them all.
    set strap_x0 [expr {$right + 0.30}]
    set strap_x1 [expr {$right + 0.70}]
    set boundaries [concat $rows [list [expr {[lindex $rows end] + $height}]]]
    foreach rail $boundaries {
        set rail_y0 [expr {$rail - 0.30}]
        set rail_y1 [expr {min($rail + 0.30, $top)}]
        set via_y [expr {min($rail, $top - 0.15)}]
        paint_um metal1 $right $rail_y0 [expr {$right + 1.0}] $rail_y1
        paint_um via1 [expr {$strap_x0 + 0.10}] [expr {$via_y - 0.10}] [expr {$strap_x1 - 0.10}] [expr {$via_y + 0.10}]
    }
    paint_um metal2 $strap_x0 [expr {$bottom - 0.30}] $strap_x1 $top

    # Load the dummy word at its far end
    draw_load [lindex $rows end] $right $height

    # Label the ports in the schematic's order
    set index 0
    for {set column 0} {$column < $columns} {incr column} {
        lassign $key_box x0 y0 x1 y1
        set offset [expr {$column * $width}]
        port_um KEY$column metal2 [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1 [incr index]
    }
    lassign $enable_box x0 y0 x1 y1
    port_um SLEN $driver_layer $x0 $y0 $x1 $y1 [incr index]
    lassign $match_line ml0 ml1
    for {set word 0} {$word <= $words} {incr word} {
        set row_y [lindex $rows $word]
        port_um ML$word metal1 0.10 [expr {$row_y + $ml0}] 0.60 [expr {$row_y + $ml1}] [incr index]
    }
    lassign $word_line wl0 wl1
    foreach {line low high} [list WL0 $wl0 $wl1 WL1 [expr {$height - $wl1}] [expr {$height - $wl0}]] {
        for {set word 0} {$word < $words} {incr word} {
            set row_y [lindex $rows $word]
            port_um ${line}_$word metal1 0.05 [expr {$row_y + $low}] 0.55 [expr {$row_y + $high}] [incr index]
        }
    }
    foreach net {BL BLB} {
        lassign [dict get $tracks $net] x0 x1
        for {set column 0} {$column < $columns} {incr column} {
            set offset [expr {$column * $width}]
            port_um $net$column metal2 [expr {$x0 + $offset}] [expr {$top - 0.50}] [expr {$x1 + $offset}] $top [incr index]
        }
    }
    port_um VDD metal2 $strap_x0 [expr {$top - 1.0}] $strap_x1 [expr {$top - 0.5}] [incr index]
    lassign [dict get $tracks VSS] x0 x1
    port_um VSS metal2 $x0 [expr {$top - 0.50}] $x1 $top [incr index]

    # Name the search lines
    foreach net {SL SLB} {
        lassign [dict get $tracks $net] x0 x1
        for {set column 0} {$column < $columns} {incr column} {
            set offset [expr {$column * $width}]
            label_um $net$column metal2 [expr {$x0 + $offset}] [expr {$bottom + 1.0}] [expr {$x1 + $offset}] [expr {$bottom + 1.5}]
        }
    }

    # Record the pitch
    property glomatch_pitch [format "%.3f %.3f" [expr {$right + 4.6}] $top]

    # Save the cell
    return [glomatch::save_cell $path]
}

# Draw the dummy word's extra load
# A PMOS of two fingers of 1 um length, gate on the match line, source, drain and well on VDD.
# Its fingers grow downwards from a fixed top edge, so only the load's width moves.
proc glomatch::tcam::draw_load {row_y right height} {
    variable match_line
    variable dummy_load
    set x [expr {$right + 1.20}]
    set top [expr {$row_y + $height}]
    set bottom [expr {$row_y + 6.60 - [lindex $dummy_load 0] / 2.0}]

    # Draw the device
    paint_um pdiff $x $bottom [expr {$x + 3.06}] [expr {$row_y + 6.60}]
    foreach {x0 x1} {0.07 0.23 1.45 1.61 2.83 2.99} {
        paint_um pdc [expr {$x + $x0}] [expr {$bottom + 0.07}] [expr {$x + $x1}] [expr {$row_y + 6.53}]
        paint_um metal1 [expr {$x + $x0 - 0.05}] [expr {$bottom + 0.02}] [expr {$x + $x1 + 0.05}] $top
    }
    foreach {x0 x1} {0.34 1.34 1.72 2.72} {
        paint_um poly [expr {$x + $x0}] [expr {$row_y + 4.12}] [expr {$x + $x1}] [expr {$row_y + 6.78}]
    }

    # Join the gates to the match line
    paint_um poly [expr {$x + 0.34}] [expr {$row_y + 4.12}] [expr {$x + 2.72}] [expr {$row_y + 4.42}]
    paint_um pc [expr {$x + 0.41}] [expr {$row_y + 4.19}] [expr {$x + 0.57}] [expr {$row_y + 4.35}]
    lassign $match_line ml0 ml1
    paint_um metal1 [expr {$x + 0.35}] [expr {$row_y + $ml0}] [expr {$x + 0.61}] [expr {$row_y + 4.40}]
    paint_um metal1 [expr {$right - 0.10}] [expr {$row_y + $ml0}] [expr {$x + 0.61}] [expr {$row_y + $ml1}]

    # Tap the well under the extended rail
    paint_um metal1 $right [expr {$top - 0.30}] [expr {$x + 3.30}] $top
    paint_um nsd $x [expr {$top - 0.32}] [expr {$x + 3.06}] $top
    paint_um nsc [expr {$x + 0.15}] [expr {$top - 0.25}] [expr {$x + 2.91}] [expr {$top - 0.09}]
    paint_um nwell [expr {$x - 0.31}] [expr {$row_y + 4.29}] [expr {$x + 3.37}] [expr {$top + 0.24}]
}
