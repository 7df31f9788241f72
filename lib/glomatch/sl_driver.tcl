# glomatch search-line driver

namespace eval glomatch::sl_driver {
    # Row pitch in um
    variable height 9.49

    # Contact columns and gate columns in um
    variable contacts {0.30 0.81 1.32 1.83 2.34}
    variable gates {0.555 1.065 1.575 2.085}
}

# Paint a contact column and its Metal1
proc glomatch::sl_driver::contact {type x y0 y1} {
    glomatch::tcam::paint_um $type [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

# Paint one gate column
proc glomatch::sl_driver::gate {x y0 y1} {
    glomatch::tcam::paint_um poly [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
}

# Draw a tapped rail across the cell
proc glomatch::sl_driver::rail {tap contact y0 y1} {
    set p glomatch::tcam::paint_um
    $p $tap 0 [expr {$y0 - 0.01}] 2.76 [expr {$y1 + 0.01}]
    $p $contact 0.15 [expr {$y0 + 0.07}] 2.61 [expr {$y1 - 0.07}]
    $p metal1 0 $y0 2.76 $y1
}

# Draw the search-line driver
# Usage: glomatch::sl_driver NAME -dir FOLDER
# Three rows at the TCAM column pitch: the key inverter, the two NANDs with SLEN, and the two
# output inverters, whose SL and SLB leave on the column's Metal2 tracks at the top edge.
proc glomatch::sl_driver {name args} {
    variable sl_driver::height
    variable sl_driver::contacts
    variable sl_driver::gates
    set dir [glomatch::cell_folder $name $args]
    set path [file join $dir $name.mag]
    set p glomatch::tcam::paint_um
    lassign $contacts c0 c1 c2 c3 c4
    lassign $gates g1 g2 g3 g4

    # Start the cell empty
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0

    # Draw the rails
    # Keep the edge rails' contacts 90 nm in, so that the neighbour rows keep the contact space.
    $p psd 0 0 2.76 0.32
    $p psc 0.15 0.09 2.61 0.25
    $p metal1 0 0 2.76 0.30
    sl_driver::rail nsd nsc 2.54 2.84
    sl_driver::rail psd psc 5.78 6.08
    $p nsd 0 [expr {$height - 0.32}] 2.76 $height
    $p nsc 0.15 [expr {$height - 0.25}] 2.61 [expr {$height - 0.09}]
    $p metal1 0 [expr {$height - 0.30}] 2.76 $height
    $p nwell -0.24 1.27 3.00 4.11
    $p nwell -0.24 7.51 3.00 [expr {$height + 0.24}]

    # Draw the key inverter
    $p ndiff 0.15 0.66 0.96 0.96
    $p pdiff 0.15 1.58 0.96 2.18
    sl_driver::contact ndc $c0 0.73 0.89
    sl_driver::contact ndc $c1 0.73 0.89
    sl_driver::contact pdc $c0 1.80 1.96
    sl_driver::contact pdc $c1 1.80 1.96
    sl_driver::gate $g1 0.48 2.36
    $p poly 0.23 1.06 0.62 1.36
    $p pc 0.30 1.13 0.46 1.29
    $p metal1 0.17 0 0.43 0.89
    $p metal1 0.22 1.75 0.38 2.54
    $p metal1 0.68 0.73 0.94 1.96

    # Take the key up from the bottom edge
    $p metal1 0.15 1.07 0.50 1.35
    $p via1 0.20 1.11 0.40 1.31
    $p metal2 0.20 0 0.40 4.16

    # Carry the inverted key across and up
    $p metal1 0.68 1.265 2.61 1.475
    $p via1 2.24 1.27 2.44 1.47
    $p metal2 2.24 1.22 2.44 4.16

    # Draw the NANDs
    $p pdiff 0.15 3.20 2.49 3.80
    $p ndiff 0.15 4.84 2.49 5.44
    foreach x [list $c0 $c1 $c2 $c3 $c4] {
        sl_driver::contact pdc $x 3.42 3.58
    }
    foreach x [list $c0 $c2 $c4] {
        sl_driver::contact ndc $x 5.06 5.22
    }
    foreach x $gates {
        sl_driver::gate $x 3.02 5.62
    }
    foreach x [list $c0 $c2 $c4] {
        $p metal1 [expr {$x - 0.08}] 2.84 [expr {$x + 0.08}] 3.63
    }
    $p metal1 [expr {$c2 - 0.08}] 5.01 [expr {$c2 + 0.08}] 5.78

    # Connect the key and the inverted key
    $p poly 0.23 3.87 0.62 4.17
    $p pc 0.30 3.94 0.46 4.10
    $p metal1 0.15 3.89 0.50 4.15
    $p via1 0.20 3.91 0.40 4.11
    $p poly 2.02 3.87 2.41 4.17
    $p pc 2.18 3.94 2.34 4.10
    $p metal1 2.14 3.89 2.49 4.15
    $p via1 2.24 3.91 2.44 4.11

    # Connect SLEN on Metal3
    $p poly 1.00 4.34 1.64 4.64
    $p pc 1.24 4.41 1.40 4.57
    $p metal1 1.175 4.32 1.465 4.66
    $p via1 1.22 4.39 1.42 4.59
    $p metal2 1.22 4.09 1.42 4.89
    $p via2 1.22 4.39 1.42 4.59
    $p metal3 0 4.385 2.76 4.595

    # Join each NAND's outputs and take them up
    $p metal1 0.68 3.37 0.94 4.53
    $p metal1 0.17 4.33 0.94 4.53
    $p metal1 0.155 4.33 0.445 5.27
    $p via1 0.20 4.44 0.40 4.64
    $p metal2 0.20 4.39 0.40 7.36
    $p metal1 1.70 3.37 1.96 4.53
    $p metal1 1.70 4.33 2.47 4.53
    $p metal1 2.195 4.33 2.485 5.27
    $p via1 2.24 4.44 2.44 4.64
    $p metal2 2.24 4.39 2.44 7.36

    # Draw the output inverters
    $p ndiff 0.15 6.42 2.49 6.92
    $p pdiff 0.15 7.82 2.49 8.82
    foreach x $contacts {
        sl_driver::contact ndc $x 6.59 6.75
        sl_driver::contact pdc $x 7.89 8.75
    }
    foreach x $gates {
        sl_driver::gate $x 6.24 9.00
    }
    foreach x [list $c0 $c2 $c4] {
        $p metal1 [expr {$x - 0.08}] 6.08 [expr {$x + 0.08}] 6.80
        $p metal1 [expr {$x - 0.08}] 7.84 [expr {$x + 0.08}] [expr {$height - 0.30}]
    }

    # Feed each inverter pair from its NAND
    $p poly 0.23 7.06 1.13 7.36
    $p pc 0.30 7.13 0.46 7.29
    $p metal1 0.15 7.08 0.50 7.34
    $p via1 0.20 7.11 0.40 7.31
    $p poly 1.51 7.06 2.41 7.36
    $p pc 2.18 7.13 2.34 7.29
    $p metal1 2.14 7.08 2.49 7.34
    $p via1 2.24 7.11 2.44 7.31

    # Take SL and SLB up their tracks
    $p metal1 0.68 6.54 0.94 8.80
    $p metal1 0.68 8.45 0.97 8.80
    $p via1 0.725 8.55 0.925 8.75
    $p metal2 0.725 8.50 0.925 $height
    $p metal1 1.70 6.54 1.96 8.80
    $p metal1 1.70 8.45 2.08 8.80
    $p via1 1.835 8.55 2.035 8.75
    $p metal2 1.835 8.50 2.035 $height

    # Join the VSS rails and take VSS up its track
    $p via1 0.725 0.05 0.925 0.25
    $p metal2 0.725 0 0.925 6.08
    $p via1 0.725 5.83 0.925 6.03
    $p via1 1.28 5.83 1.48 6.03
    $p metal2 1.28 5.78 1.48 $height

    # Join the VDD rails on Metal4
    # Metal2 has no room at the top rail, so the strap lands on the output inverters' VDD contact.
    foreach {layer} {via1 via2 via3} {
        $p $layer 1.22 2.59 1.42 2.79
        $p $layer 0.20 7.90 0.40 8.10
    }
    $p metal2 1.22 2.32 1.42 3.06
    $p metal3 1.22 2.32 1.42 3.06
    $p metal1 0.155 7.84 0.445 8.40
    $p metal2 0.20 7.60 0.40 8.40
    $p metal3 0.20 7.60 0.40 8.40
    $p metal4 0.155 2.585 1.47 2.795
    $p metal4 0.155 2.585 0.445 8.15

    # Label the ports in the schematic's order
    glomatch::tcam::label_um KEY metal2 0.20 0 0.40 0.50 1
    glomatch::tcam::label_um SLEN metal3 0.10 4.385 0.60 4.595 2
    glomatch::tcam::label_um SL metal2 0.725 [expr {$height - 0.50}] 0.925 $height 3
    glomatch::tcam::label_um SLB metal2 1.835 [expr {$height - 0.50}] 2.035 $height 4
    glomatch::tcam::label_um VDD metal1 2.00 [expr {$height - 0.30}] 2.50 $height 5
    glomatch::tcam::label_um VSS metal1 2.00 0 2.50 0.30 6

    # Name the inner nets
    glomatch::tcam::label_um KEYB metal1 1.20 1.27 1.60 1.47
    glomatch::tcam::label_um SLN metal1 0.17 4.33 0.60 4.53
    glomatch::tcam::label_um SLBN metal1 1.80 4.33 2.20 4.53

    # Record the pitch for the tiling
    property glomatch_pitch "2.76 $height"

    # Save the cell
    return [glomatch::save_cell $path]
}
