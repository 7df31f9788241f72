# Source shut-off latch layout checks

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

# Report each case as it runs
# Magic's argv holds Magic's own options, so it is not handed to tcltest.
tcltest::configure -verbose {start pass body error}

# Locate the project and its run folder
namespace eval parameters {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rundir [file join $root build tests latch_layout]
    variable generator glomatch::srcoff_latch
    variable good {}
    variable grid_um 0.005
}

# Load the package
lappend auto_path [file join $parameters::root lib]
package require glomatch

# Load the shared helpers
source [file join [file dirname [info script]] parameters.tcl]

# Floorplan and schematic
namespace eval latch_layout {
    variable height 9.49
    variable widest 16.0
    variable schematic [file join $parameters::root cells srcoff_latch.spice]
}

# Format grid units as um
proc latch_layout::um {units} {
    return [format %.3f [expr {$units * $parameters::grid_um}]]
}

# Read a cell file on the half-lambda grid
# Stop on any other grid, since every coordinate read from it would be off by the scale.
proc latch_layout::read_cell {path} {
    set text [parameters::read_text $path]
    if {![regexp -line {^magscale\s+1\s+2\s*$} $text]} {
        error "$path is not on the half-lambda grid"
    }
    return $text
}

# Painted rectangles by layer
proc latch_layout::shapes {path} {
    set shapes [dict create]
    set layer ""
    foreach line [split [read_cell $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    return $shapes
}

# Drawn extent in um
proc latch_layout::extent {path} {
    set box {}
    dict for {layer rects} [shapes $path] {
        foreach rect $rects {
            if {$box eq {}} {
                set box $rect
                continue
            }
            lassign $box bx0 by0 bx1 by1
            lassign $rect x0 y0 x1 y1
            set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
        }
    }
    return [lmap value $box {um $value}]
}

# Port labels in order
proc latch_layout::port_labels {path} {
    set lines [split [read_cell $path] \n]
    set labels {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^flabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)\s*$} $line -> layer x0 y0 x1 y1 name]} {
            continue
        }
        if {[regexp {^port\s+(\d+)} [lindex $lines [expr {$index + 1}]] -> number]} {
            lappend labels [list $number $name $layer $x0 $y0 $x1 $y1]
        }
    }
    return [lsort -integer -index 0 $labels]
}

# Schematic's port order
proc latch_layout::schematic_ports {} {
    variable schematic
    if {![regexp -line {^\.subckt\s+srcoff_latch\s+(.*?)\s*$} [parameters::read_text $schematic] -> ports]} {
        error "$schematic has no subcircuit srcoff_latch"
    }
    return $ports
}

# Port labels off the top edge
proc latch_layout::off_top_edge {path} {
    variable height
    lassign [extent $path] left bottom right top
    set edge [expr {int(round($height / $parameters::grid_um))}]
    set wrong {}
    foreach label [port_labels $path] {
        lassign $label number name layer x0 y0 x1 y1
        if {$layer ne "metal2" || $y1 != $edge || [um $x0] < $left || [um $x1] > $right} {
            lappend wrong "$name on $layer from [um $x0],[um $y0] to [um $x1],[um $y1]"
        }
    }
    return $wrong
}

# Port labels not wholly on Metal2
# Magic stores a via's cut as its own tiles of the Metal2 plane, so the via1 tiles count as Metal2,
# and the tiles of one plane never overlap, so their overlaps with a label add up to its covered area.
proc latch_layout::off_metal2 {path} {
    set shapes [shapes $path]
    set tiles [concat [dict get $shapes metal2] [dict get $shapes via1]]
    set wrong {}
    foreach label [port_labels $path] {
        lassign $label number name layer x0 y0 x1 y1
        set covered 0
        foreach tile $tiles {
            lassign $tile tx0 ty0 tx1 ty1
            set across [expr {min($x1, $tx1) - max($x0, $tx0)}]
            set along [expr {min($y1, $ty1) - max($y0, $ty0)}]
            if {$across > 0 && $along > 0} {
                incr covered [expr {$across * $along}]
            }
        }
        if {$covered != ($x1 - $x0) * ($y1 - $y0)} {
            lappend wrong $name
        }
    }
    return $wrong
}

# Parameter errors

test errors-1.1 {latch with kit nokit is rejected} -body {
    parameters::reject latch_kit latch_check {-kit nokit} \
        {kit nokit is not supported}
} -result ok

test errors-1.2 {latch name 9latch is rejected} -body {
    parameters::reject latch_name 9latch {} \
        {cell name '9latch' must start with a letter}
} -result ok

test errors-1.3 {latch into a missing folder is rejected} -body {
    parameters::reject latch_no_folder latch_check {} \
        {dir '.*absent' is not a folder} absent
} -result ok

test errors-1.4 {latch with the unknown option -width is rejected} -body {
    parameters::reject latch_unknown latch_check {-width 12} \
        {option '-width' is unknown}
} -result ok

test errors-1.5 {latch with options not in pairs is rejected} -body {
    parameters::reject latch_odd latch_check {-kit} \
        {options '.*' must come in pairs}
} -result ok

# Cell

test cell-2.1 {srcoff_latch writes its cell file and nothing else} -body {
    parameters::build latch_plain srcoff_latch {}
} -result srcoff_latch.mag

test cell-2.2 {srcoff_latch starts at the origin and is 9.49 um high} -body {
    lassign [latch_layout::extent [parameters::cell_path latch_plain srcoff_latch]] x0 y0 x1 y1
    puts "  latch_plain: drawn from $x0,$y0 to $x1,$y1"
    list $x0 $y0 [format %.3f [expr {$y1 - $y0}]]
} -result {0.000 0.000 9.490}

test cell-2.3 {srcoff_latch is at most 16 um wide} -body {
    lassign [latch_layout::extent [parameters::cell_path latch_plain srcoff_latch]] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    puts "  latch_plain: [format %.3f $width] um wide"
    expr {$width <= $latch_layout::widest}
} -result 1

test cell-2.4 {srcoff_latch records its drawn size as its pitch} -body {
    lassign [latch_layout::extent [parameters::cell_path latch_plain srcoff_latch]] x0 y0 x1 y1
    set drawn [format "%.3f %.3f" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    set pitch [glomatch::tcam::pitch srcoff_latch [file join $parameters::rundir latch_plain]]
    expr {$pitch eq $drawn ? "ok" : "pitch {$pitch}, drawn {$drawn}"}
} -result ok

# Ports

test ports-3.1 {srcoff_latch labels its ports in the schematic's order} -body {
    set layout [lmap label [latch_layout::port_labels [parameters::cell_path latch_plain srcoff_latch]] {
        lindex $label 1
    }]
    set schematic [latch_layout::schematic_ports]
    expr {$layout eq $schematic ? $layout : "layout {$layout}, schematic {$schematic}"}
} -result {MLOFF EN SRCOFF SWOFF RST VDDSA VSS}

test ports-3.2 {srcoff_latch labels every port on Metal2 at its top edge} -body {
    latch_layout::off_top_edge [parameters::cell_path latch_plain srcoff_latch]
} -result {}

test ports-3.3 {srcoff_latch paints Metal2 under the whole of every port label} -body {
    latch_layout::off_metal2 [parameters::cell_path latch_plain srcoff_latch]
} -result {}

# Print the summary and leave Magic
cleanupTests
quit -noprompt
