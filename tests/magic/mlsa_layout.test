# MLSA layout procedure checks

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

# Report each case as it runs
# Magic's argv holds Magic's own options, so it is not handed to tcltest.
tcltest::configure -verbose {start pass body error}

# Locate the project and its run folder
namespace eval parameters {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rundir [file join $root build tests mlsa_layout]
    variable generator ""
    variable good {}
    variable grid_um 0.005
}

# Load the package
lappend auto_path [file join $parameters::root lib]
package require glomatch

# Load the shared helpers
source [file join [file dirname [info script]] parameters.tcl]

# Cells, their procedures and the folder each is drawn in
namespace eval mlsa_layout {
    variable cells {
        mlsa_af glomatch::mlsa::active       cell_active
        mlsa_cr glomatch::mlsa::conventional cell_conventional
    }
}

# Switch the shared helpers to one procedure
proc mlsa_layout::use {command} {
    set parameters::generator $command
}

# Format grid units as um
proc mlsa_layout::um {units} {
    return [format %.3f [expr {$units * $parameters::grid_um}]]
}

# Read a cell file on the half-lambda grid
# Stop on any other grid, since every coordinate read from it would be off by the scale.
proc mlsa_layout::read_cell {path} {
    set text [parameters::read_text $path]
    if {![regexp -line {^magscale\s+1\s+2\s*$} $text]} {
        error "$path is not on the half-lambda grid"
    }
    return $text
}

# Path of a drawn cell
proc mlsa_layout::path {cell} {
    variable cells
    foreach {name command folder} $cells {
        if {$name eq $cell} {
            return [parameters::cell_path $folder $cell]
        }
    }
    error "no cell $cell in the suite"
}

# Labels of a cell file
# Returns entries "NAME LAYER X0 Y0 X1 Y1 PORT" in um, with PORT 0 for a label that is no port.
proc mlsa_layout::labels {path} {
    set lines [split [read_cell $path] \n]
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^[fr]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)\s*$} $line -> layer x0 y0 x1 y1 name]} {
            continue
        }
        set port 0
        regexp {^port\s+(\d+)} [lindex $lines [expr {$index + 1}]] -> port
        lappend found [list $name $layer [um $x0] [um $y0] [um $x1] [um $y1] $port]
    }
    return $found
}

# Port names of a cell file in port order
# A dash stands for an index that no label carries.
proc mlsa_layout::ports {path} {
    set names {}
    foreach label [labels $path] {
        lassign $label name layer x0 y0 x1 y1 port
        if {$port > 0 && (![dict exists $names $port] || $name ni [dict get $names $port])} {
            dict lappend names $port $name
        }
    }
    if {![dict size $names]} {
        return {}
    }
    set order {}
    for {set port 1} {$port <= [tcl::mathfunc::max {*}[dict keys $names]]} {incr port} {
        lappend order [expr {[dict exists $names $port] ? [join [dict get $names $port] /] : "-"}]
    }
    return $order
}

# Ports of a cell's hand netlist in order
proc mlsa_layout::schematic_ports {cell} {
    set text [parameters::read_text [file join $parameters::root cells $cell.spice]]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "cells/$cell.spice holds no subcircuit $cell"
    }
    return [string trim $ports]
}

# Rectangles of some layers in um
proc mlsa_layout::rects {path layers} {
    set found {}
    set current ""
    foreach line [split [read_cell $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current in $layers && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x0 y0 x1 y1]} {
            lappend found [list [um $x0] [um $y0] [um $x1] [um $y1]]
        }
    }
    return $found
}

# Metal2 columns that run over the cell's full height, as sorted left and right edges
# Magic stores the vias on a track as their own layers and splits them, so a column is
# a piece of Metal2 on the bottom edge whose centre line the pieces above cover to the top.
proc mlsa_layout::columns {path height} {
    set pieces [rects $path {metal2 via1 via2}]
    set found {}
    foreach rect $pieces {
        lassign $rect x0 y0 x1 y1
        if {$y0 != 0} {
            continue
        }
        set centre [expr {($x0 + $x1) / 2}]
        set spans {}
        foreach piece $pieces {
            lassign $piece p0 q0 p1 q1
            if {$p0 <= $centre && $p1 >= $centre} {
                lappend spans [list $q0 $q1]
            }
        }
        set reach 0
        foreach span [lsort -real -index 0 $spans] {
            lassign $span q0 q1
            if {$q0 > $reach} {
                break
            }
            set reach [expr {max($reach, $q1)}]
        }
        if {$reach >= $height} {
            lappend found [list $x0 $x1]
        }
    }
    return [lsort -real -index 0 $found]
}

# Painted text of a cell file
# Drop the timestamps and Magic's own bookkeeping box, which depend on the session.
proc mlsa_layout::painted {path} {
    set text [read_cell $path]
    regsub -all -line {^timestamp.*$} $text {} text
    regsub {<< checkpaint >>\n(rect[^\n]*\n)*} $text {} text
    return $text
}

# Metal3 stubs that touch the left edge, as sorted bottom and top edges
proc mlsa_layout::stubs {path} {
    set found {}
    foreach rect [rects $path {metal3 via2}] {
        lassign $rect x0 y0 x1 y1
        if {$x0 == 0} {
            lappend found [list $y0 $y1]
        }
    }
    return [lsort -real -index 0 $found]
}

# Tracks of the namespace variable without the given nets, as sorted edges in um
proc mlsa_layout::expected_tracks {skipped} {
    set found {}
    dict for {net edges} $glomatch::mlsa::tracks {
        if {$net ni $skipped} {
            lappend found [lmap edge $edges {format %.3f $edge}]
        }
    }
    return [lsort -real -index 0 $found]
}

# Metal2 rectangles that touch a track's x span
proc mlsa_layout::on_track {path net} {
    lassign [dict get $glomatch::mlsa::tracks $net] t0 t1
    set found {}
    foreach rect [rects $path {metal2 via1 via2}] {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $t0 && $x0 < $t1} {
            lappend found $rect
        }
    }
    return $found
}

# Draw a cell with some devices resized, and restore the table
# CHANGES maps device names to {width length fingers}.
proc mlsa_layout::resized {changes script} {
    set saved $glomatch::mlsa::devices
    set table {}
    foreach {name type width length fingers} $saved {
        if {[dict exists $changes $name]} {
            lassign [dict get $changes $name] width length fingers
        }
        lappend table $name $type $width $length $fingers
    }
    set glomatch::mlsa::devices $table
    try {
        return [uplevel 1 $script]
    } finally {
        set glomatch::mlsa::devices $saved
    }
}

# Parameter errors

foreach {cell command folder} $mlsa_layout::cells {
    mlsa_layout::use $command
    set tag [lindex [split $command :] end]

    test errors-$tag-1.1 "$tag with kit nokit is rejected" -body {
        parameters::reject ${tag}_kit mlsa_check {-kit nokit} \
            {kit nokit is not supported}
    } -result ok

    test errors-$tag-1.2 "$tag name 9mlsa is rejected" -body {
        parameters::reject ${tag}_name 9mlsa {} \
            {cell name '9mlsa' must start with a letter}
    } -result ok

    test errors-$tag-1.3 "$tag into a missing folder is rejected" -body {
        parameters::reject ${tag}_no_folder mlsa_check {} \
            {dir '.*absent' is not a folder} absent
    } -result ok

    test errors-$tag-1.4 "$tag with the unknown option -width is rejected" -body {
        parameters::reject ${tag}_unknown mlsa_check {-width 16} \
            {option '-width' is unknown}
    } -result ok

    test errors-$tag-1.5 "$tag with options not in pairs is rejected" -body {
        parameters::reject ${tag}_odd mlsa_check {-kit} \
            {options '.*' must come in pairs}
    } -result ok
}

mlsa_layout::use glomatch::mlsa::active

test errors-2.1 {M2 in fingers of 2 um is rejected, naming M2} -body {
    mlsa_layout::resized {M2 {8 0.13 4}} {
        parameters::reject resize_m2 mlsa_check {} \
            {M2 fingers of 2 um reach the MLS bus}
    }
} -result ok

test errors-2.2 {MF in nine fingers is rejected, naming MF} -body {
    mlsa_layout::resized {MF {4.5 0.13 9}} {
        parameters::reject resize_mf mlsa_check {} \
            {MF has 9 fingers, which must be even}
    }
} -result ok

test errors-2.3 {MSF and SF of 8 um each are rejected, naming both} -body {
    mlsa_layout::resized {MSF {8 0.13 8} SF {8 0.13 8}} {
        parameters::reject resize_row mlsa_check {} \
            {MSF and SF push R1 to .* um}
    }
} -result ok

test errors-2.4 {IP in fingers of 0.4 um, just past its room, is rejected, naming IP} -body {
    mlsa_layout::resized {IP {0.8 0.13 2}} {
        parameters::reject resize_ip mlsa_check {} \
            {IP fingers of 0.4 um bring its MLSO pickup within the Metal1 spacing of the FB bus}
    }
} -result ok

test errors-2.5 {IP in three fingers, one past its room, is rejected for pushing IN to the right edge} -body {
    mlsa_layout::resized {IP {1.11 0.13 3}} {
        parameters::reject resize_ip_fingers mlsa_check {} \
            {IP and the logic push IN to 16.180 um, within 0.55 um of the array's n-well}
    }
} -result ok

# Cells

foreach {cell command folder} $mlsa_layout::cells {
    mlsa_layout::use $command

    test cells-$cell-3.1 "$cell writes its cell file" -body {
        parameters::build $folder $cell {}
    } -result $cell.mag

    test cells-$cell-3.2 "$cell is one array row high and records its pitch" -body {
        lassign [glomatch::tcam::pitch $cell [file join $parameters::rundir $folder]] width height
        list [expr {$height == $glomatch::tcam::height}] $width $height
    } -result [list 1 $glomatch::mlsa::width $glomatch::tcam::height]

    test cells-$cell-3.3 "$cell has its ML pin at the right edge at the match line's height" -body {
        set found {}
        foreach label [mlsa_layout::labels [mlsa_layout::path $cell]] {
            lassign $label name layer x0 y0 x1 y1
            if {$name eq "ML"} {
                lappend found [list $layer $x1 $y0 $y1]
            }
        }
        set found
    } -result [list [list metal1 [format %.3f $glomatch::mlsa::width] \
        {*}[lmap edge $glomatch::tcam::match_line {format %.3f $edge}]]]

    test cells-$cell-3.4 "$cell has its ports in the schematic's order" -body {
        set layout [mlsa_layout::ports [mlsa_layout::path $cell]]
        set schematic [mlsa_layout::schematic_ports $cell]
        puts "  $cell: layout ports $layout"
        expr {$layout eq $schematic ? "ok" : "layout {$layout} against schematic {$schematic}"}
    } -result ok

    test cells-$cell-3.5 "$cell leaves the MLOFF track empty" -body {
        mlsa_layout::on_track [mlsa_layout::path $cell] MLOFF
    } -result {}
}

# Shared buses

test buses-4.1 {mlsa_af runs every track but MLOFF at its place} -body {
    mlsa_layout::columns [mlsa_layout::path mlsa_af] $glomatch::tcam::height
} -result [mlsa_layout::expected_tracks MLOFF]

test buses-4.2 {mlsa_cr runs every track but MLOFF, VFB and VRES at its place} -body {
    mlsa_layout::columns [mlsa_layout::path mlsa_cr] $glomatch::tcam::height
} -result [mlsa_layout::expected_tracks {MLOFF VFB VRES}]

test buses-4.3 {mlsa_cr leaves the VFB and VRES tracks empty} -body {
    list [mlsa_layout::on_track [mlsa_layout::path mlsa_cr] VFB] \
        [mlsa_layout::on_track [mlsa_layout::path mlsa_cr] VRES]
} -result {{} {}}

test buses-4.4 {both cells leave the left edge on Metal3 at the same heights} -body {
    set active [mlsa_layout::stubs [mlsa_layout::path mlsa_af]]
    set conventional [mlsa_layout::stubs [mlsa_layout::path mlsa_cr]]
    puts "  stubs: $active"
    list [expr {$active eq $conventional}] [llength $active]
} -result {1 4}

test buses-4.5 {SP of mlsa_af and MLS of mlsa_cr leave at the same height} -body {
    set heights {}
    foreach {cell net} {mlsa_af SP mlsa_cr MLS} {
        foreach label [mlsa_layout::labels [mlsa_layout::path $cell]] {
            lassign $label name layer x0 y0 x1 y1
            if {$name eq $net && $layer eq "metal3"} {
                lappend heights [list $x0 $y0 $y1]
            }
        }
    }
    llength [lsort -unique $heights]
} -result 1

# Resized devices

test resize-5.1 {M2 of 8 um in 8 fingers redraws mlsa_af with its ports in order} -body {
    mlsa_layout::use glomatch::mlsa::active
    set built [mlsa_layout::resized {M2 {8 0.13 8}} {
        parameters::build resize_wide mlsa_af {}
    }]
    list $built [mlsa_layout::ports [parameters::cell_path resize_wide mlsa_af]]
} -result [list mlsa_af.mag [mlsa_layout::schematic_ports mlsa_af]]

test resize-5.2 {a resized M2 leaves the next drawing at the table's sizes} -body {
    parameters::build resize_restored mlsa_af {}
    expr {[mlsa_layout::painted [mlsa_layout::path mlsa_af]] eq
        [mlsa_layout::painted [parameters::cell_path resize_restored mlsa_af]]}
} -result 1

# Print the summary and leave Magic
cleanupTests
quit -noprompt
