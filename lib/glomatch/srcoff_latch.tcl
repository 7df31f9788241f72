# glomatch source shut-off latch

namespace eval glomatch::srcoff_latch {
    # Row height in um
    variable height $::glomatch::sl_driver::height

    # Column pitch in um
    variable pitch 0.51

    # Row and well edges in um
    # Keep each device row 0.33 um clear of its tap, as the implant rules need.
    variable nmos_bottom 0.66
    variable pmos_top 8.60
    variable well_bottom 4.29

    # Rails and taps in um
    # Keep the substrate tap 30 nm inside the cell, since its implant grows by that much,
    # and the n-well tap 0.24 um below the top edge, so that its well stays inside the cell.
    variable vss_rail {0 0.30}
    variable vss_tap {0.03 0.33}
    variable vdd_rail {8.95 9.49}
    variable vdd_tap {8.95 9.25}

    # Channel tracks in um
    variable low_track 3.40
    variable middle_track 4.20
    variable high_track 5.00
    variable driver_track 3.60

    # Output lane width in um
    # Stay below 0.39 um, where Metal2 needs wider spacing.
    variable output_width 0.38

    # Inverter widths and fingers
    # R2 is the RSTB half of a NAND whose NMOS stands on RS's, so RST rises as soon as SRCOFFB falls.
    variable inverters {
        D1 {2 4 1}
        D2 {8 16 4}
        R1 {0.6 1.2 1}
        R2 {4 4 2}
    }

    # SRCOFFB half of the RST NAND, widths and fingers
    variable rst_pair {4 8 2}

    # NMOS width of the latch in um
    # MLOFF sets the latch through one wide NMOS and no PMOS, against a PMOS that only SRCOFF turns
    # off, so that SRCOFFB falls early on MLOFF's slow edge while MLOFF drives a single gate.
    variable latch_nmos 1.50

    # Level of SRCOFFB's Metal4 run to the RST NAND in um
    # The block's foot leaves Metal4 free at this height over the flipped latch.
    variable srcoffb_run 7.00

    # Logic columns in um
    # Stand the EN gate 30 nm further off its supply contact, clear of the wider PMOS diffusion's end.
    variable columns {
        left_supply 0
        mloff_gate 0.255
        srcoffb_nmos 0.51
        srcoff_gate 0.765
        srcoffb_pmos 1.02
        middle_supply 1.275
        srcoff_pmos 1.53
        srcoffb_gate 1.785
        srcoff_nmos 2.04
        enb_gate 2.295
        inverter_supply 2.55
        en_gate 2.835
        enb_contact 3.09
        nand_supply 3.60
        nand_en_gate 3.855
        swn_pmos 4.11
        nand_srcoffb_gate 4.365
        swn_nmos 4.62
    }
}

# Paint a contact column
proc glomatch::srcoff_latch::contact {type x y0 y1} {
    set p glomatch::tcam::paint_um
    $p $type [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
    $p metal1 [expr {$x - 0.08}] [expr {$y0 - 0.05}] [expr {$x + 0.08}] [expr {$y1 + 0.05}]
}

# Paint a gate column
proc glomatch::srcoff_latch::gate {x y0 y1} {
    glomatch::tcam::paint_um poly [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
}

# Paint a gate pad
proc glomatch::srcoff_latch::pad {x y} {
    set p glomatch::tcam::paint_um
    $p poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    $p pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    $p metal1 [expr {$x - 0.13}] [expr {$y - 0.105}] [expr {$x + 0.13}] [expr {$y + 0.105}]
}

# Paint a via cut
proc glomatch::srcoff_latch::cut {x y} {
    glomatch::tcam::paint_um via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Paint a landed via
proc glomatch::srcoff_latch::via {x y} {
    set p glomatch::tcam::paint_um
    $p metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    $p metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    cut $x $y
}

# Paint a channel track
proc glomatch::srcoff_latch::track {y x0 x1} {
    glomatch::tcam::paint_um metal1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
}

# Paint a Metal2 lane
proc glomatch::srcoff_latch::lane {x y0 y1 {width 0.20}} {
    set half [expr {$width / 2.0}]
    glomatch::tcam::paint_um metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Paint a Metal2 jog
proc glomatch::srcoff_latch::jog {y x0 x1} {
    glomatch::tcam::paint_um metal2 [expr {min($x0, $x1) - 0.10}] [expr {$y - 0.10}] \
        [expr {max($x0, $x1) + 0.10}] [expr {$y + 0.10}]
}

# Cut into a contact column
proc glomatch::srcoff_latch::land {x y0 y1 y} {
    glomatch::tcam::paint_um metal1 [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $y1
    cut $x $y
}

# Turn a device upside down
# The kit generator puts the gate pads on top, so each PMOS is turned to face its pads to the channel.
proc glomatch::srcoff_latch::turn {geometry} {
    set mirror {{rect} {
        lassign $rect x0 y0 x1 y1
        list $x0 [expr {-$y1}] $x1 [expr {-$y0}]
    }}
    set layers [dict create]
    dict for {layer rects} [dict get $geometry layers] {
        dict set layers $layer [lmap rect $rects {apply $mirror $rect}]
    }
    set turned [dict create layers $layers]
    foreach key {strips pads} {
        dict set turned $key [lmap rect [dict get $geometry $key] {apply $mirror $rect}]
    }
    dict set turned body [apply $mirror [dict get $geometry body]]
    return $turned
}

# Convert grid units to um
proc glomatch::srcoff_latch::in_um {rect} {
    return [lmap value $rect {expr {$value * $glomatch::grid_um}}]
}

# Horizontal centre in um
proc glomatch::srcoff_latch::centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Place a generated device
# Align its first strip with X, and the bottom of an NMOS's or the top of a turned PMOS's diffusion with Y.
proc glomatch::srcoff_latch::device {geometry type x y} {
    set layers [dict get $geometry layers]
    set diffusion [glomatch::device::bbox [concat \
        [glomatch::device::rects_of $layers $type] \
        [glomatch::device::rects_of $layers ${type}diff] \
        [glomatch::device::rects_of $layers [string index $type 0]diffc]]]
    lassign [lindex [dict get $geometry strips] 0] x0 y0 x1 y1
    set dx [expr {[glomatch::to_grid $x] - ($x0 + $x1) / 2}]
    set edge [expr {$type eq "nmos" ? [lindex $diffusion 1] : [lindex $diffusion 3]}]
    set dy [expr {[glomatch::to_grid $y] - $edge}]
    glomatch::device::place $geometry $dx $dy
    set placed [dict create]
    foreach key {strips pads} {
        dict set placed $key [lmap rect [dict get $geometry $key] {in_um [glomatch::device::shift $rect $dx $dy]}]
    }
    return $placed
}

# Drop cuts along a strip
# Skip the lowest cuts when asked, so that a Metal2 jog can pass under the strip's lane.
proc glomatch::srcoff_latch::strip_cuts {strip {skip 0}} {
    lassign $strip x0 y0 x1 y1
    set x [centre $strip]
    set heights {}
    for {set y [expr {$y0 + 0.145}]} {$y + 0.145 <= $y1 + 1e-9} {set y [expr {$y + 0.60}]} {
        if {$skip > 0} {
            incr skip -1
            continue
        }
        cut $x $y
        lappend heights $y
    }
    return $heights
}

# Draw the rails and taps
proc glomatch::srcoff_latch::rails {width} {
    variable height
    variable well_bottom
    variable vss_rail
    variable vss_tap
    variable vdd_rail
    variable vdd_tap
    set p glomatch::tcam::paint_um
    lassign $vss_tap y0 y1
    $p psd 0.03 $y0 [expr {$width - 0.03}] $y1
    $p psc 0.10 [expr {$y0 + 0.07}] [expr {$width - 0.10}] [expr {$y1 - 0.07}]
    $p metal1 0 {*}[linsert $vss_rail 1 $width]
    lassign $vdd_tap y0 y1
    $p nwell 0 $well_bottom $width $height
    $p nsd 0.24 $y0 [expr {$width - 0.24}] $y1
    $p nsc 0.31 [expr {$y0 + 0.07}] [expr {$width - 0.31}] [expr {$y1 - 0.07}]
    $p metal1 0 {*}[linsert $vdd_rail 1 $width]
}

# Draw the logic
proc glomatch::srcoff_latch::logic {columns} {
    variable nmos_bottom
    variable pmos_top
    variable vss_rail
    variable vdd_rail
    variable latch_nmos
    variable high_track
    set p glomatch::tcam::paint_um
    dict with columns {}

    # Draw the latch's diffusion
    set latch_nmos_top [expr {$nmos_bottom + $latch_nmos}]
    set latch_pmos_bottom [expr {$pmos_top - 1.20}]
    set inverter_pmos_bottom [expr {$pmos_top - 0.60}]
    $p ndiff [expr {$left_supply - 0.15}] $nmos_bottom [expr {$enb_contact + 0.15}] $latch_nmos_top
    $p pdiff [expr {$left_supply - 0.15}] $latch_pmos_bottom [expr {$srcoffb_pmos + 0.15}] $pmos_top
    $p pdiff [expr {$srcoff_pmos - 0.15}] $latch_pmos_bottom [expr {$inverter_supply + 0.15}] $pmos_top
    $p pdiff $inverter_supply $inverter_pmos_bottom [expr {$enb_contact + 0.15}] $pmos_top
    foreach x [list $left_supply $srcoffb_nmos $middle_supply $srcoff_nmos $inverter_supply $enb_contact] {
        contact ndc $x [expr {$nmos_bottom + 0.07}] [expr {$latch_nmos_top - 0.07}]
    }
    foreach x [list $left_supply $srcoffb_pmos $srcoff_pmos $inverter_supply] {
        contact pdc $x [expr {$latch_pmos_bottom + 0.07}] [expr {$pmos_top - 0.07}]
    }
    contact pdc $enb_contact [expr {$inverter_pmos_bottom + 0.07}] [expr {$pmos_top - 0.07}]

    # Draw the NAND's diffusion
    set nand_nmos_top [expr {$nmos_bottom + 2.0}]
    set nand_pmos_bottom [expr {$pmos_top - 2.0}]
    $p ndiff [expr {$nand_supply - 0.15}] $nmos_bottom [expr {$swn_nmos + 0.15}] $nand_nmos_top
    $p pdiff [expr {$nand_supply - 0.15}] $nand_pmos_bottom [expr {$swn_nmos + 0.15}] $pmos_top
    foreach x [list $nand_supply $swn_nmos] {
        contact ndc $x [expr {$nmos_bottom + 0.07}] [expr {$nand_nmos_top - 0.07}]
    }
    foreach x [list $nand_supply $swn_pmos $swn_nmos] {
        contact pdc $x [expr {$nand_pmos_bottom + 0.07}] [expr {$pmos_top - 0.07}]
    }

    # Run the gate columns
    # Stop MLOFF's column at its pad, so that the PMOS under it is only diffusion and SRCOFF's PMOS
    # pulls SRCOFFB up on its own.
    foreach x [list $srcoff_gate $srcoffb_gate $enb_gate $en_gate $nand_en_gate $nand_srcoffb_gate] {
        gate $x [expr {$nmos_bottom - 0.18}] [expr {$pmos_top + 0.18}]
    }
    gate $mloff_gate [expr {$nmos_bottom - 0.18}] [expr {$high_track + 0.15}]

    # Tie supplies to the rails
    foreach x [list $left_supply $middle_supply $inverter_supply $nand_supply] {
        $p metal1 [expr {$x - 0.08}] [lindex $vss_rail 1] [expr {$x + 0.08}] [expr {$nmos_bottom + 0.10}]
    }
    foreach x [list $left_supply $inverter_supply] {
        $p metal1 [expr {$x - 0.08}] [expr {$latch_pmos_bottom + 0.10}] [expr {$x + 0.08}] [lindex $vdd_rail 0]
    }
    foreach x [list $nand_supply $swn_nmos] {
        $p metal1 [expr {$x - 0.08}] [expr {$nand_pmos_bottom + 0.10}] [expr {$x + 0.08}] [lindex $vdd_rail 0]
    }
}

# Wire the logic
# Join each output's contacts on a Metal2 lane, and run each gate net on a Metal1 track to its driver's lane.
proc glomatch::srcoff_latch::wire_logic {columns} {
    variable height
    variable nmos_bottom
    variable pmos_top
    variable low_track
    variable middle_track
    variable high_track
    dict with columns {}

    # Land the outputs on Metal2
    set nmos_cut [expr {$nmos_bottom + 0.39}]
    set latch_cut [expr {$pmos_top - 0.99}]
    set inverter_cut [expr {$pmos_top - 0.35}]
    set nand_nmos_cut [expr {$nmos_bottom + 1.70}]
    set nand_pmos_cut [expr {$pmos_top - 1.75}]
    foreach x [list $srcoffb_nmos $srcoff_nmos $enb_contact] {
        land $x [expr {$nmos_bottom + 0.02}] [expr {$nmos_cut + 0.145}] $nmos_cut
    }
    foreach x [list $srcoffb_pmos $srcoff_pmos] {
        land $x [expr {$pmos_top - 1.18}] [expr {$pmos_top - 0.02}] $latch_cut
    }
    land $enb_contact [expr {$pmos_top - 0.58}] [expr {$pmos_top - 0.02}] $inverter_cut
    land $swn_nmos [expr {$nmos_bottom + 0.02}] [expr {$nmos_bottom + 1.98}] $nand_nmos_cut
    land $swn_pmos [expr {$pmos_top - 1.98}] [expr {$pmos_top - 0.02}] $nand_pmos_cut

    # Join outputs across the rows
    lane $srcoffb_nmos [expr {$nmos_cut - 0.145}] 1.60
    jog 1.50 $srcoffb_nmos $srcoffb_pmos
    lane $srcoffb_pmos 1.40 [expr {$latch_cut + 0.145}]
    lane $srcoff_nmos [expr {$nmos_cut - 0.145}] 2.10
    jog 2.00 $srcoff_nmos $srcoff_pmos
    lane $srcoff_pmos 1.90 $height
    lane $enb_contact [expr {$nmos_cut - 0.145}] [expr {$inverter_cut + 0.145}]
    lane $swn_nmos [expr {$nand_nmos_cut - 0.145}] 5.70
    jog 5.60 $swn_nmos $swn_pmos
    lane $swn_pmos 5.50 [expr {$nand_pmos_cut + 0.145}]

    # Feed SRCOFFB to its gates
    pad $srcoffb_gate $low_track
    pad $nand_srcoffb_gate $low_track
    via $srcoffb_pmos $low_track
    track $low_track $srcoffb_pmos $nand_srcoffb_gate

    # Feed SRCOFF and ENB
    pad $srcoff_gate $middle_track
    via $srcoff_pmos $middle_track
    track $middle_track $srcoff_gate $srcoff_pmos
    pad $enb_gate $middle_track
    via $enb_contact $middle_track
    track $middle_track $enb_gate $enb_contact

    # Bring MLOFF and EN down
    pad $mloff_gate $high_track
    via $left_supply $high_track
    track $high_track [expr {$left_supply - 0.145}] $mloff_gate
    lane $left_supply [expr {$high_track - 0.145}] $height
    pad $en_gate $high_track
    pad $nand_en_gate $high_track
    via $inverter_supply $high_track
    track $high_track $inverter_supply $nand_en_gate
    lane $inverter_supply [expr {$high_track - 0.145}] $height
}

# Place a generated inverter
# With tie 0 the NMOS sources stay off the VSS rail, for a NAND whose other NMOS stands below.
proc glomatch::srcoff_latch::inverter {nmos_geometry pmos_geometry x {tie 1}} {
    variable nmos_bottom
    variable pmos_top
    variable vss_rail
    variable vdd_rail
    set nmos [device $nmos_geometry nmos $x $nmos_bottom]
    set pmos [device [turn $pmos_geometry] pmos $x $pmos_top]

    # Tie sources to rails
    # Take the even strips as sources, so that the outer ones sit on the supplies.
    set index 0
    foreach nmos_strip [dict get $nmos strips] pmos_strip [dict get $pmos strips] {
        if {$index % 2 == 0} {
            lassign $nmos_strip x0 y0 x1 y1
            if {$tie} {
                glomatch::tcam::paint_um metal1 $x0 [lindex $vss_rail 1] $x1 $y0
            }
            lassign $pmos_strip x0 y0 x1 y1
            glomatch::tcam::paint_um metal1 $x0 $y1 $x1 [lindex $vdd_rail 0]
        }
        incr index
    }

    # Join the gate pads of both devices
    set pads [concat [dict get $nmos pads] [dict get $pmos pads]]
    set bar [glomatch::device::bbox $pads]
    glomatch::tcam::paint_um metal1 {*}$bar
    return [dict create nmos $nmos pmos $pmos bar $bar]
}

# Join an inverter's drains
# Skip the lowest NMOS cuts when asked, as strip_cuts does.
proc glomatch::srcoff_latch::drains {placed {skip 0}} {
    set lanes {}
    set index 0
    foreach nmos_strip [dict get $placed nmos strips] pmos_strip [dict get $placed pmos strips] {
        if {$index % 2} {
            set bottom [expr {[lindex [strip_cuts $nmos_strip $skip] 0] - 0.145}]
            set top [expr {[lindex [strip_cuts $pmos_strip] end] + 0.145}]
            set x [centre $nmos_strip]
            lane $x $bottom $top
            lappend lanes [list $x $bottom $top]
        }
        incr index
    }
    return $lanes
}

# Wire the RST NAND
# R2's NMOS sources and RS's NMOS drain meet on a Metal2 jog under R2's RST lane, RS's PMOS drain
# joins that lane near the top, and SRCOFFB comes from the logic on Metal4 to RS's gate bar.
proc glomatch::srcoff_latch::rst_nand {r2 rs rst_x srcoffb_x} {
    variable srcoffb_run

    # Join the NMOS stack's middle node
    # Run the jog 0.05 um past its end cuts, which the Metal2 endcap rule asks for.
    set r2_nmos [dict get $r2 nmos strips]
    set rs_nmos [dict get $rs nmos strips]
    set middle_y [expr {[lindex [lindex $r2_nmos 0] 1] + 0.145}]
    set ends {}
    foreach strip [list [lindex $r2_nmos 0] [lindex $r2_nmos 2] [lindex $rs_nmos 1]] {
        cut [centre $strip] $middle_y
        lappend ends [centre $strip]
    }
    jog $middle_y [expr {[lindex $ends 0] - 0.05}] [expr {[lindex $ends end] + 0.05}]

    # Join RS's PMOS drain to RST
    set drain [lindex [dict get $rs pmos strips] 1]
    set heights [strip_cuts $drain]
    set drain_x [centre $drain]
    lane $drain_x [expr {[lindex $heights 0] - 0.145}] [expr {[lindex $heights end] + 0.145}]
    jog [lindex $heights end] $rst_x $drain_x

    # Bring SRCOFFB over the drivers
    lassign [dict get $rs bar] x0 y0 x1 y1
    set bar_x [expr {($x0 + $x1) / 2}]
    set bar_y [expr {($y0 + $y1) / 2}]
    stack $srcoffb_x $srcoffb_run 2
    glomatch::tcam::paint_um metal4 [expr {$srcoffb_x - 0.15}] [expr {$srcoffb_run - 0.10}] \
        [expr {$bar_x + 0.15}] [expr {$srcoffb_run + 0.10}]
    glomatch::tcam::paint_um metal4 [expr {$bar_x - 0.15}] [expr {$bar_y - 0.15}] \
        [expr {$bar_x + 0.15}] [expr {$srcoffb_run + 0.10}]
    stack $bar_x $bar_y 1
}

# Stack vias from Metal4 down to Metal2 or Metal1 at a point
# Give the Metal2 and Metal3 pads the minimum area of 0.144 um2, since nothing else joins them.
proc glomatch::srcoff_latch::stack {x y lowest} {
    set p glomatch::tcam::paint_um
    if {$lowest == 1} {
        via $x $y
    }
    $p metal2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    $p via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    $p metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    $p via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    $p metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Draw the source shut-off latch
# Usage: glomatch::srcoff_latch NAME -dir FOLDER
# One row at the drivers' height: the NOR latch with the EN inverter, the NAND of EN and SRCOFFB,
# the three inverters that drive SWOFF and RSTB, and the NAND of RSTB and SRCOFFB that drives RST.
# Every port leaves the top edge on Metal2.
proc glomatch::srcoff_latch {name args} {
    variable srcoff_latch::height
    variable srcoff_latch::pitch
    variable srcoff_latch::columns
    variable srcoff_latch::inverters
    variable srcoff_latch::rst_pair
    variable srcoff_latch::vss_rail
    variable srcoff_latch::middle_track
    variable srcoff_latch::driver_track
    variable srcoff_latch::output_width
    set dir [glomatch::cell_folder $name $args]
    set path [file join $dir $name.mag]
    set p glomatch::tcam::paint_um

    # Generate the devices of the inverters and the NAND's second pair
    # Split each width over its fingers, since the kit generator takes the width of one finger.
    set scratch [file join $dir .glomatch_$name]
    set geometry [dict create]
    set pairs [dict merge $inverters [dict create RS $rst_pair]]
    try {
        dict for {pair sizes} $pairs {
            lassign $sizes nmos_width pmos_width fingers
            foreach type {nmos pmos} width [list $nmos_width $pmos_width] {
                dict set geometry $pair $type [glomatch::device::generate $type \
                    [expr {$width / double($fingers)}] 0.13 $fingers $scratch]
            }
        }
    } finally {
        file delete -force $scratch
    }

    # Set the columns
    # Start the logic 0.46 um in, so that the n-well ending at the cell's edge encloses its PMOS.
    set column [dict map {key offset} $columns {expr {0.46 + $offset}}]
    set x [expr {[dict get $column swn_nmos] + $pitch}]
    set origins [dict create]
    dict for {pair sizes} $pairs {
        dict set origins $pair $x
        set x [expr {$x + ([lindex $sizes 2] + 1) * $pitch}]
    }
    set width [expr {$x - $pitch + 0.15 + 0.31}]

    # Start the cell empty
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0

    # Draw the rails and logic
    srcoff_latch::rails $width
    srcoff_latch::logic $column
    srcoff_latch::wire_logic $column

    # Place the inverters and the NAND's second pair
    set placed [dict create]
    dict for {pair x} $origins {
        dict set placed $pair [srcoff_latch::inverter \
            [dict get $geometry $pair nmos] [dict get $geometry $pair pmos] $x [expr {$pair ne "R2"}]]
    }
    set rst_half [dict get $placed RS]
    dict unset placed RS

    # Drive the first inverter
    set swn [dict get $column swn_nmos]
    srcoff_latch::via $swn $middle_track
    srcoff_latch::track $middle_track $swn [lindex [dict get $placed D1 bar] 0]

    # Chain the inverters
    # Jog each output right on the driver track to a tab of the next gate over that inverter's
    # source column, clear of its own output lane.
    set lanes [dict create]
    set previous ""
    dict for {inverter item} $placed {
        dict set lanes $inverter [srcoff_latch::drains $item [expr {$inverter eq "R2"}]]
        if {$previous ne ""} {
            set source [srcoff_latch::centre [lindex [dict get $item nmos strips] 0]]
            srcoff_latch::via $source $driver_track
            srcoff_latch::track $driver_track [expr {$source - 0.145}] [lindex [dict get $item bar] 2]
            srcoff_latch::jog $driver_track [lindex [lindex [dict get $lanes $previous] end] 0] $source
        }
        set previous $inverter
    }

    # Widen and raise SWOFF
    lassign [dict get $lanes D2] first second
    lassign $first swoff_left bottom top
    set swoff_right [lindex $second 0]
    set swoff [expr {($swoff_left + $swoff_right) / 2}]
    $p metal2 [expr {$swoff_left - 0.10}] $bottom [expr {$swoff_right + 0.10}] $top
    srcoff_latch::lane $swoff [expr {$top - 1.0}] $height $output_width

    # Take RST up and finish its NAND
    lassign [lindex [dict get $lanes R2] 0] rst bottom top
    srcoff_latch::lane $rst $bottom $height $output_width
    srcoff_latch::rst_nand [dict get $placed R2] $rst_half $rst [dict get $column srcoffb_pmos]

    # Take VSS up
    # Run the lane beside the NAND from its VSS contact, where it crosses only Metal1.
    set vss [dict get $column nand_supply]
    srcoff_latch::land $vss [lindex $vss_rail 1] 2.20 1.20
    foreach y {0.15 1.80} {
        srcoff_latch::cut $vss $y
    }
    srcoff_latch::lane $vss 0 $height

    # Take VDDSA up
    set vdd [srcoff_latch::centre [lindex [dict get $placed D1 pmos strips] 0]]
    foreach y {7.60 8.20 9.15} {
        srcoff_latch::cut $vdd $y
    }
    srcoff_latch::lane $vdd 7.40 $height

    # Label the ports in order
    set ports [list \
        MLOFF [dict get $column left_supply] 0.20 \
        EN [dict get $column inverter_supply] 0.20 \
        SRCOFF [dict get $column srcoff_pmos] 0.20 \
        SWOFF $swoff $output_width \
        RST $rst $output_width \
        VDDSA $vdd 0.20 \
        VSS $vss 0.20]
    set index 0
    foreach {net x stub} $ports {
        set half [expr {$stub / 2}]
        glomatch::tcam::label_um $net metal2 [expr {$x - $half}] [expr {$height - 0.50}] \
            [expr {$x + $half}] $height [incr index]
    }

    # Name the inner nets
    set inner [list \
        SRCOFFB [dict get $column srcoffb_pmos] 2.50 \
        ENB [dict get $column enb_contact] 2.50 \
        SWN $swn 3.00 \
        SWI [lindex [lindex [dict get $lanes D1] 0] 0] 5.00 \
        RSTB [lindex [lindex [dict get $lanes R1] 0] 0] 5.00]
    foreach {net x y} $inner {
        glomatch::tcam::label_um $net metal2 [expr {$x - 0.10}] $y [expr {$x + 0.10}] [expr {$y + 0.40}]
    }

    # Record the pitch
    property glomatch_pitch [format "%.3f %.3f" $width $height]

    # Save the cell
    return [glomatch::save_cell $path]
}
