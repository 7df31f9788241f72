# glomatch core block tiling

namespace eval glomatch::block {
    # Words with the dummy word, and the row pitch in um
    variable words 9
    variable pitch 7.77

    # Latch place from the MLSA column's left edge in um
    # The latch is flipped, so its VSS rail meets the VSS rail of word 0's MLSA.
    variable latch_x 0.50

    # Metal4 jog levels in the foot, bottom edges in um
    # The bias lines keep the levels at which they leave the bank, all above these.
    variable jogs {
        MLOFF 4.70
        VDDSA 5.20
        RST   5.70
        SWOFF 6.20
        EN    6.70
    }

    # Latch stubs that reach the column's tracks, in their order of jog levels
    # MLOFF jogs at its own level too, but rises to Metal5 instead of a track.
    variable latch_nets {VDDSA RST SWOFF EN}

    # VSS plates over the bank's decoupling: gap to other Metal3, and the ring's margin and width in um
    variable plate_gap 0.60
    variable ring_margin 0.05
    variable ring_width 0.50

    # Place of each MLSO's rise to Metal5 from the MLSA column's left edge in um
    variable mlso_rise 1.00

    # Top band in um above the rows
    # The VSS bus runs over the MLSA column and the array, and the pins leave at the top edge.
    variable vss_bus {0.78 1.38}

    # Cells of each kind
    variable kinds {
        active       {bank bias_bank    mlsa mlsa_af bias {VBIAS VFB VRES} sense SP}
        conventional {bank bias_bank_cr mlsa mlsa_cr bias {VBIAS}         sense MLS}
    }

    # Places of the last block, for the tests
    variable places {}
}

# Paint one rectangle in um, corners in any order
proc glomatch::block::paint {layer x0 y0 x1 y1} {
    glomatch::tcam::paint_um $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Paint a via contact centred on a point
proc glomatch::block::cut {layer x y} {
    paint $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Run a vertical line of 0.2 um on a layer
proc glomatch::block::vertical {layer x y0 y1} {
    paint $layer [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
}

# Run a horizontal line of 0.2 um on a layer from its bottom edge
proc glomatch::block::horizontal {layer y x0 x1} {
    paint $layer $x0 $y $x1 [expr {$y + 0.20}]
}

# Read a cell property of a placed cell's file
proc glomatch::block::cell_property {cell folder key} {
    glomatch::load_from $cell $folder
    if {[catch {property $key} value] || $value eq ""} {
        glomatch::fail "cell $cell records no property $key"
    }
    return $value
}

# Make sure a part is drawn, and reread one that Magic already holds
# Magic's load reads a file only when the cell is not in memory yet. A flush rereads the file that
# the cell came from, so draw the blocks of one Magic session from one folder.
proc glomatch::block::fresh_part {cell folder} {
    if {![file exists [file join $folder $cell.mag]]} {
        glomatch::fail "cell $cell is not drawn in $folder"
    }
    if {$cell in [cellname list allcells]} {
        flush $cell
    }
}

# Start a cell empty, with no file and no instance left from an earlier drawing
proc glomatch::block::fresh_cell {name path} {
    file delete $path
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

# Read the bounding box of a cell's file in um
# Magic's box values come in um under the kit's start-up file.
proc glomatch::block::cell_box {cell folder} {
    glomatch::load_from $cell $folder
    select top cell
    return [box values]
}

# Find a port label of a cell in um, in the cell's own frame
proc glomatch::block::label_um {cell folder name} {
    return [glomatch::tcam::label_box $cell $folder $name]
}

# Move a rectangle in um, flipping it upside down first when asked
proc glomatch::block::move {rect dx dy {flip 0}} {
    lassign $rect x0 y0 x1 y1
    if {$flip} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Centre of a rectangle along x
proc glomatch::block::middle {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Label a net over a rectangle of its own metal, as a port when an index is given
proc glomatch::block::name {net layer rect {index 0}} {
    paint $layer {*}$rect
    glomatch::tcam::label_um $net $layer {*}$rect $index
}

# Stack Metal3 up to Metal5 at a point, with Metal4 of the minimum area
proc glomatch::block::up_to_metal5 {x y} {
    cut via3 $x $y
    cut via4 $x $y
    paint metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Join a latch stub or a bank line to an MLSA track in the foot
# A Metal3 riser leaves the start, a Metal4 jog crosses at its level, and a Metal3 riser climbs the
# track's x to a Metal2 drop just below the column. Starts within 0.6 um of the track jog on Metal3.
proc glomatch::block::foot_route {start_x start_y level track_x column_y} {
    set drop_y [expr {$column_y - 0.15}]

    # Drop onto the track's extension
    set near [expr {abs($track_x - $start_x) < 0.6}]
    paint metal2 [expr {$track_x - 0.10}] [expr {$drop_y - 0.15}] [expr {$track_x + 0.10}] [expr {$column_y + 0.11}]
    cut via2 $track_x $drop_y

    # Keep the riser at the Metal3 minimum area of 0.144 um2
    set riser_y [expr {min($near ? $level : $level - 0.05, $drop_y + 0.15 - 0.72)}]
    vertical metal3 $track_x $riser_y [expr {$drop_y + 0.15}]

    # Cross at the jog level
    # A near start jogs on Metal3, its risers ending at the jog's edges so that they leave no notch.
    if {$near} {
        paint metal3 [expr {min($track_x, $start_x) - 0.10}] $level [expr {max($track_x, $start_x) + 0.10}] [expr {$level + 0.20}]
    } else {
        cut via3 $track_x [expr {$level + 0.10}]
        cut via3 $start_x [expr {$level + 0.10}]
        paint metal4 [expr {min($track_x, $start_x) - 0.15}] $level [expr {max($track_x, $start_x) + 0.15}] [expr {$level + 0.20}]
    }

    # Rise from the start
    if {$start_y ne ""} {
        cut via2 $start_x $start_y
        vertical metal3 $start_x [expr {$start_y - 0.15}] [expr {$level + ($near ? 0.20 : 0.25)}]
    }
}

# Draw one core block
proc glomatch::block::draw {name kind dir} {
    variable words
    variable pitch
    variable latch_x
    variable jogs
    variable latch_nets
    variable vss_bus
    variable plate_gap
    variable mlso_rise
    variable ring_margin
    variable ring_width
    variable kinds
    variable places
    set foot $::glomatch::sl_driver::height
    set cells [dict get $kinds $kind]
    set bank [dict get $cells bank]
    set mlsa [dict get $cells mlsa]
    set bias_nets [dict get $cells bias]
    set sense [dict get $cells sense]
    set path [file join $dir $name.mag]

    # Read the parts before the block is opened
    # Add their folder to the search path, since the GDS and extraction reload the array's own cells.
    addpath [file normalize $dir]
    foreach part [list $bank $mlsa srcoff_latch tcam_array tcam_cell tcam_dummy sl_driver] {
        fresh_part $part $dir
    }
    set bank_width [lindex [cell_property $bank $dir glomatch_pitch] 0]
    set bank_box [cell_box $bank $dir]
    set straps [cell_property $bank $dir glomatch_vddsa_straps]
    lassign [cell_property $mlsa $dir glomatch_pitch] column_width row_pitch
    lassign [cell_property tcam_array $dir glomatch_pitch] array_width array_height
    if {abs($row_pitch - $pitch) > 1e-6} {
        glomatch::fail "cell $mlsa has the row pitch $row_pitch um, and the array $pitch um"
    }
    set bank_ports {}
    foreach net [concat IBIAS PD $bias_nets [expr {$kind eq "active" ? "IFB" : ""}]] {
        dict set bank_ports $net [label_um $bank $dir $net]
    }
    set latch_box [cell_box srcoff_latch $dir]
    set latch_ports {}
    foreach net {MLOFF SRCOFF EN SWOFF RST VDDSA} {
        dict set latch_ports $net [label_um srcoff_latch $dir $net]
    }
    set probes {}
    foreach net {MLS FB} {
        dict set probes $net [label_um $mlsa $dir $net]
    }
    set key_box [label_um sl_driver $dir KEY]
    set enable_box [label_um sl_driver $dir SLEN]

    # Start the cell empty
    fresh_cell $name $path

    # Place the bank, the column, the latch and the array
    set column_x $bank_width
    set array_x [expr {$column_x + $column_width}]
    set right [expr {$array_x + $array_width}]
    set rows {}
    for {set word 0} {$word < $words} {incr word} {
        lappend rows [expr {$foot + $word * $pitch}]
    }
    set top_row [expr {[lindex $rows end] + $pitch}]
    glomatch::tcam::place $bank XB 0 0
    for {set word 0} {$word < $words} {incr word} {
        glomatch::tcam::place $mlsa XS$word $column_x [lindex $rows $word]
    }
    set latch_left [expr {$column_x + $latch_x}]
    box 0 0 0 0
    getcell srcoff_latch v child 0 0 parent [glomatch::to_grid $latch_left]i [glomatch::to_grid $foot]i
    identify XL
    glomatch::tcam::place tcam_array XA $array_x 0

    # Merge the latch's substrate tap with the column's
    # The flipped latch ends its tap 30 nm below word 0's, closer than the diffusion space.
    set tap_x0 [expr {$latch_left + 0.03}]
    set tap_x1 [expr {$latch_left + [lindex $latch_box 2] - 0.03}]
    paint psd $tap_x0 [expr {$foot - 0.10}] $tap_x1 [expr {$foot + 0.10}]

    # Keep the block's top edge at the bank's, above the top band
    set top [expr {max([lindex $bank_box 3], $top_row + [lindex $vss_bus 1] + 0.80)}]

    # Bridge each match line to the array
    # The array's first cell starts its match line 0.1 um inside, and the MLSA's reaches its edge.
    lassign $::glomatch::mlsa::match_line ml0 ml1
    foreach row $rows {
        paint metal1 [expr {$array_x - 0.10}] [expr {$row + $ml0}] [expr {$array_x + 0.20}] [expr {$row + $ml1}]
    }

    # Join the column's VSS rails to the bank's ring
    for {set boundary 0} {$boundary <= $words} {incr boundary} {
        set y [expr {$foot + $boundary * $pitch}]
        paint metal1 [expr {$column_x - 1.00}] [expr {$y - 0.25}] [expr {$column_x + 0.30}] [expr {min($y + 0.25, $top_row)}]
    }

    # Reach the bank's VDDSA straps on Metal4 and drop onto the column's VDDSA track
    # The drop sits between the MLSO and VDDML stubs, where the column leaves Metal3 free.
    set vddsa_x [expr {$column_x + [glomatch::mlsa::track VDDSA]}]
    set drop_level [expr {([lindex [dict get $::glomatch::mlsa::stubs MLSO] 1] + [lindex [dict get $::glomatch::mlsa::stubs VDDML] 0]) / 2.0}]
    foreach {x0 y0 x1 y1} $straps {
        set row [expr {int(floor(($y0 - $foot) / $pitch))}]
        set drop_y [expr {$foot + $row * $pitch + $drop_level}]
        set strap_y [expr {($y0 + $y1) / 2.0}]
        cut via3 [expr {$x1 - 0.20}] $strap_y
        paint metal4 [expr {$x1 - 0.35}] $y0 [expr {$vddsa_x + 0.10}] $y1
        paint metal4 [expr {$vddsa_x - 0.10}] [expr {min($y0, $drop_y - 0.15)}] [expr {$vddsa_x + 0.10}] [expr {max($y1, $drop_y + 0.15)}]
        cut via3 $vddsa_x $drop_y
        cut via2 $vddsa_x $drop_y
        paint metal3 [expr {$vddsa_x - 0.15}] [expr {$drop_y - 0.25}] [expr {$vddsa_x + 0.15}] [expr {$drop_y + 0.25}]
    }

    # Shield the bank's decoupling with VSS plates on Metal3
    # Each plate fills a row's band between the MLSO and VDDML lanes and stops short of the bank's
    # straps. Two stacks on the ring tie it to VSS. The plates bring the tile to the kit's Metal3 density.
    set plate_x1 [expr {min([lindex $straps 0], $column_x) - $plate_gap}]
    set lane_top [lindex [dict get $::glomatch::mlsa::stubs VDDML] 1]
    set lane_bottom [lindex [dict get $::glomatch::mlsa::stubs MLSO] 0]
    set ring_x [expr {$ring_margin + $ring_width / 2.0}]
    for {set word 0} {$word < $words} {incr word} {
        set y0 [expr {[lindex $rows $word] + $lane_top + $plate_gap}]
        set y1 [expr {min([lindex $rows $word] + $pitch + $lane_bottom - $plate_gap, [lindex $bank_box 3] - 0.60)}]
        paint metal3 [expr {$ring_x - 0.20}] $y0 $plate_x1 $y1
        foreach y [list [expr {$y0 + 0.50}] [expr {$y1 - 0.50}]] {
            cut via1 $ring_x $y
            cut via2 $ring_x $y
            paint metal2 [expr {$ring_x - 0.14}] [expr {$y - 0.26}] [expr {$ring_x + 0.14}] [expr {$y + 0.26}]
        }
    }

    # Run each word's MLSO across the bank on Metal5
    # The output inverter is weak, and Metal5 puts about half the capacitance of Metal3 on the lane.
    set mlso_x [expr {$column_x + $mlso_rise}]
    for {set word 0} {$word < $words - 1} {incr word} {
        set y [expr {[lindex $rows $word] + [glomatch::mlsa::level MLSO]}]
        up_to_metal5 $mlso_x $y
        paint metal5 0 [expr {$y - 0.10}] [expr {$mlso_x + 0.15}] [expr {$y + 0.10}]
    }

    # Place the latch's stubs in the block
    # The flipped latch has its stubs at the block's bottom edge, so each rises on Metal3 first.
    set placed_latch {}
    dict for {net rect} $latch_ports {
        dict set placed_latch $net [move $rect $latch_left $foot 1]
    }

    # Run MLOFF from the dummy word's output down to the latch on Metal5
    # The dummy's output inverter is weak, and Metal5 over the column holds nothing else, so it
    # loads MLOFF less than the column's Metal2 track between VRES and EN would.
    set mloff_x [expr {$column_x + [glomatch::mlsa::track MLOFF]}]
    set mloff_y [expr {[lindex $rows end] + [glomatch::mlsa::level MLSO]}]
    set level [dict get $jogs MLOFF]
    up_to_metal5 $mloff_x $mloff_y
    vertical metal5 $mloff_x [expr {$level - 0.05}] [expr {$mloff_y + 0.15}]
    cut via4 $mloff_x [expr {$level + 0.10}]
    set start_x [middle [dict get $placed_latch MLOFF]]
    cut via2 $start_x 0.40
    vertical metal3 $start_x 0.25 [expr {$level + 0.25}]
    cut via3 $start_x [expr {$level + 0.10}]
    paint metal4 [expr {$start_x - 0.15}] $level [expr {$mloff_x + 0.15}] [expr {$level + 0.20}]

    # Join the bias lines of the bank to their tracks
    foreach net $bias_nets {
        lassign [dict get $bank_ports $net] x0 y0 x1 y1
        set track_x [expr {$column_x + [glomatch::mlsa::track $net]}]
        foot_route [expr {$column_x - 0.30}] "" $y0 $track_x $foot
    }

    # Join the latch's other stubs to their tracks
    foreach net $latch_nets {
        set start_x [middle [dict get $placed_latch $net]]
        set track_x [expr {$column_x + [glomatch::mlsa::track $net]}]
        foot_route $start_x 0.40 [dict get $jogs $net] $track_x $foot
    }

    # Strap VSS across the top band
    # The column's VSS and VDDSA tracks and the array's VSS, BL and BLB tracks run up into the band.
    lassign $vss_bus bus0 bus1
    set bus_y0 [expr {$top_row + $bus0}]
    set bus_y1 [expr {$top_row + $bus1}]
    set bus_y [expr {($bus_y0 + $bus_y1) / 2.0}]
    set vss_x [expr {$column_x + [glomatch::mlsa::track VSS]}]
    paint metal3 [expr {$vss_x - 0.15}] $bus_y0 $right $bus_y1
    vertical metal2 $vss_x [expr {$top_row - 0.10}] [expr {$bus_y1 + 0.10}]
    cut via2 $vss_x $bus_y
    vertical metal2 $vddsa_x [expr {$top_row - 0.10}] $top
    set columns 16
    set cell_width $::glomatch::tcam::width
    foreach net {VSS BL BLB} {
        lassign [dict get $::glomatch::tcam::tracks $net] t0 t1
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x + $column * $cell_width + ($t0 + $t1) / 2.0}]
            if {$net eq "VSS"} {
                vertical metal2 $x [expr {$top_row - 0.10}] [expr {$bus_y1 + 0.10}]
                cut via2 $x $bus_y
            } else {
                vertical metal2 $x [expr {$top_row - 0.10}] $top
            }
        }
    }
    set strap_x [expr {$array_x + $array_width - 4.6 + 0.50}]
    paint metal2 [expr {$strap_x - 0.20}] [expr {$top_row - 0.10}] [expr {$strap_x + 0.20}] $top

    # Bring SLEN down to the bottom edge right of the drivers
    lassign $enable_box s0 s1 s2 s3
    set slen_x [expr {$array_x + $columns * $cell_width + 1.00}]
    paint metal3 [expr {$array_x + $columns * $cell_width - 0.10}] $s1 [expr {$slen_x + 0.15}] $s3
    cut via2 $slen_x [expr {($s1 + $s3) / 2.0}]
    vertical metal2 $slen_x 0 [expr {$s3 + 0.05}]

    # Run the word lines to the right edge
    lassign $::glomatch::tcam::word_line wl0 wl1
    set line_edge [expr {$array_x + $columns * $cell_width - 0.10}]
    for {set word 0} {$word < $words - 1} {incr word} {
        set row [lindex $rows $word]
        paint metal1 $line_edge [expr {$row + $wl0}] $right [expr {$row + $wl1}]
        paint metal1 $line_edge [expr {$row + $pitch - $wl1}] $right [expr {$row + $pitch - $wl0}]
    }

    # Label the ports in the schematic's order
    set index 0
    name VDD metal2 [list [expr {$strap_x - 0.20}] [expr {$top - 0.50}] [expr {$strap_x + 0.20}] $top] [incr index]
    name VDDSA metal2 [list [expr {$vddsa_x - 0.10}] [expr {$top - 0.50}] [expr {$vddsa_x + 0.10}] $top] [incr index]
    for {set word 0} {$word < $words} {incr word} {
        lassign [dict get $::glomatch::mlsa::stubs VDDML] y0 y1
        set row [lindex $rows $word]
        set rect [list 0 [expr {$row + $y0}] [expr {$column_x + 0.30}] [expr {$row + $y1}]]
        paint metal3 {*}$rect
        name VDDML$word metal3 [list 0 [expr {$row + $y0}] 0.50 [expr {$row + $y1}]] [incr index]
    }
    name VSS metal3 [list [expr {$right - 0.50}] $bus_y0 $right $bus_y1] [incr index]
    foreach net [expr {$kind eq "active" ? {IBIAS IFB PD} : {IBIAS PD}}] {
        name $net metal3 [dict get $bank_ports $net] [incr index]
    }
    lassign [dict get $placed_latch EN] x0 y0 x1 y1
    name EN metal2 [list $x0 0 $x1 0.50] [incr index]
    name SLEN metal2 [list [expr {$slen_x - 0.10}] 0 [expr {$slen_x + 0.10}] 0.50] [incr index]
    lassign $key_box k0 k1 k2 k3
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $cell_width}]
        name KEY$column metal2 [list [expr {$x + $k0}] 0 [expr {$x + $k2}] 0.50] [incr index]
    }
    foreach {line low high} [list WL0 $wl0 $wl1 WL1 [expr {$pitch - $wl1}] [expr {$pitch - $wl0}]] {
        for {set word 0} {$word < $words - 1} {incr word} {
            set row [lindex $rows $word]
            name ${line}_$word metal1 [list [expr {$right - 0.50}] [expr {$row + $low}] $right [expr {$row + $high}]] [incr index]
        }
    }
    foreach net {BL BLB} {
        lassign [dict get $::glomatch::tcam::tracks $net] t0 t1
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x + $column * $cell_width}]
            name $net$column metal2 [list [expr {$x + $t0}] [expr {$top - 0.50}] [expr {$x + $t1}] $top] [incr index]
        }
    }
    lassign [dict get $::glomatch::mlsa::stubs MLSO] y0 y1
    for {set word 0} {$word < $words - 1} {incr word} {
        set row [lindex $rows $word]
        name MLSO$word metal5 [list 0 [expr {$row + $y0}] 0.50 [expr {$row + $y1}]] [incr index]
    }
    lassign [dict get $placed_latch MLOFF] x0 y0 x1 y1
    name MLOFF metal2 [list $x0 0 $x1 0.50] [incr index]

    # Label the probes of each word and of the bank
    lassign [dict get $::glomatch::mlsa::stubs SP] y0 y1
    for {set word 0} {$word < $words} {incr word} {
        set row [lindex $rows $word]
        name ML$word metal1 [list [expr {$array_x - 0.10}] [expr {$row + $ml0}] [expr {$array_x + 0.10}] [expr {$row + $ml1}]]
        name $sense$word metal3 [list $column_x [expr {$row + $y0}] [expr {$column_x + 0.30}] [expr {$row + $y1}]]
        if {$sense ne "MLS"} {
            name MLS$word metal1 [move [dict get $probes MLS] $column_x $row]
        }
        name FB$word metal1 [move [dict get $probes FB] $column_x $row]
    }
    set middle_y [expr {[lindex $rows 0] + $pitch / 2.0}]
    foreach net [concat $bias_nets RST SWOFF] {
        set x [expr {$column_x + [glomatch::mlsa::track $net]}]
        name $net metal2 [list [expr {$x - 0.10}] [expr {$middle_y - 0.25}] [expr {$x + 0.10}] [expr {$middle_y + 0.25}]]
    }
    name SRCOFF metal2 [dict get $placed_latch SRCOFF]

    # Record the places for the tests
    set places [dict create column_x $column_x array_x $array_x right $right top $top rows $rows latch_x $latch_left]

    # Save the cell
    return [glomatch::save_cell $path]
}

# Add the kit's metal, diffusion and poly fill to a drawn block
# Usage: glomatch::block::fill NAME -dir FOLDER -gds GDS_FOLDER
# Magic's patternfill output style draws the fill of a flattened copy into a GDS file of its own, and
# the block places a cell that stands for that file. Extraction sees no shape of it, and the block's
# GDS carries the fill unchanged.
proc glomatch::block::fill {name args} {
    set options [glomatch::options {dir . gds . kit ihp-sg13g2} $args]
    dict with options {}
    glomatch::check_kit $kit
    set path [file join $dir $name.mag]
    if {![file exists $path]} {
        glomatch::fail "cell $name is not drawn in $dir"
    }
    set fill ${name}_fill
    set fill_gds [file normalize [file join $gds $fill.gds]]
    file mkdir $gds
    file delete $fill_gds [file join $dir $fill.mag]
    if {$fill in [cellname list allcells]} {
        cellname delete $fill
    }

    # Flatten a copy of the block and write its fill
    glomatch::load_from $name $dir
    select top cell
    set bounds [box values]
    if {[lsearch -glob [cellname list children $name] ${fill}*] >= 0} {
        glomatch::fail "cell $name already holds a fill"
    }
    flatten -nolabels $fill
    if {$fill ni [cellname list allcells]} {
        glomatch::fail "Magic did not flatten $name into $fill"
    }
    load $fill -silent
    set style [cif list ostyle]
    cif ostyle patternfill()
    try {
        gds write $fill_gds
    } finally {
        cif ostyle $style
    }
    if {![file exists $fill_gds]} {
        glomatch::fail "Magic wrote no fill for $name"
    }

    # Turn the copy into a view of the fill file
    select top cell
    erase *
    box values {*}$bounds
    magic::paint comment
    property FIXED_BBOX [join $bounds]
    property GDS_FILE $fill_gds
    property GDS_START 0
    glomatch::save_cell [file join $dir $fill.mag]

    # Place the fill in the block
    glomatch::load_from $name $dir
    glomatch::tcam::place $fill XF 0 0
    return [glomatch::save_cell $path]
}

# Check the options and draw one kind
proc glomatch::block::build {name kind arguments} {
    set dir [glomatch::cell_folder $name $arguments]
    return [draw $name $kind $dir]
}

# Draw the core block with active-feedback MLSAs
# Usage: glomatch::block::active NAME -dir FOLDER
proc glomatch::block::active {name args} {
    return [build $name active $args]
}

# Draw the reference block with conventional CR-MLSAs
# Usage: glomatch::block::conventional NAME -dir FOLDER
proc glomatch::block::conventional {name args} {
    return [build $name conventional $args]
}
