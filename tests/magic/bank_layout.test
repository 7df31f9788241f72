# Bias bank layout checks

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

# Report each case as it runs
# Magic's argv holds Magic's own options, so it is not handed to tcltest.
tcltest::configure -verbose {start pass body error}

# Locate the project and its run folder
namespace eval parameters {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rundir [file join $root build tests bank_layout]
    variable generator ""
    variable good {}
    variable grid_um 0.005
}

# Load the package
lappend auto_path [file join $parameters::root lib]
package require glomatch

# Load the shared helpers
source [file join [file dirname [info script]] parameters.tcl]

# Floorplan of the block in um, from the MLSA column's interface
# The lanes are widened by the block's Metal3 spacing before they are checked.
namespace eval bank_layout {
    variable foot 9.49
    variable pitch 7.77
    variable words 9
    variable drain_line 1.155
    variable source_line 6.90
    variable lanes {MLSO {3.40 3.60} VDDML {4.87 5.07}}
    variable lane_space 0.30
    variable well_keepout 1.6
    variable ring_width 0.5
    variable ring_space 0.4
    variable tolerance 0.005

    # Cells, their procedures, folders and the inputs at each edge
    variable cells {
        bias_bank    glomatch::bias_bank::active       bank_active       {IBIAS IFB PD} {VBIAS VFB VRES}
        bias_bank_cr glomatch::bias_bank::conventional bank_conventional {IBIAS PD}     {VBIAS}
    }

    # Ring boxes recorded right after each bank is drawn
    variable boxes {}

    # Layers that Magic keeps on each metal's plane
    variable planes {
        metal1 {metal1 via1 ndiffc pdiffc psubdiffcont nsubdiffcont polycont}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
    }
}

# Switch the shared helpers to one procedure
proc bank_layout::use {command} {
    set parameters::generator $command
}

# Convert um to grid units
proc bank_layout::units {um} {
    return [expr {int(round($um / $parameters::grid_um))}]
}

# Format grid units as um
proc bank_layout::um {units} {
    return [format %.3f [expr {$units * $parameters::grid_um}]]
}

# Format a rectangle in grid units as um
proc bank_layout::box_um {rect} {
    lassign $rect x0 y0 x1 y1
    return "[um $x0],[um $y0] to [um $x1],[um $y1]"
}

# Read a cell file on the half-lambda grid
# Stop on any other grid, since every coordinate read from it would be off by the scale.
proc bank_layout::read_cell {path} {
    set text [parameters::read_text $path]
    if {![regexp -line {^magscale\s+1\s+2\s*$} $text]} {
        error "$path is not on the half-lambda grid"
    }
    return $text
}

# Painted rectangles by layer, in grid units
# Stop on a rectangle line that cannot be read, so that no shape goes unchecked.
proc bank_layout::shapes {path} {
    set shapes [dict create]
    set layer ""
    foreach line [split [read_cell $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in {checkpaint labels properties} || ![string match "rect*" $line]} {
            continue
        }
        if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x0 y0 x1 y1]} {
            error "$path has an unreadable line '$line'"
        }
        dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
    }
    if {![dict size $shapes]} {
        error "$path holds no geometry"
    }
    return $shapes
}

# Rectangles of some layers
# Stop when none is found, since a check over no shapes would pass unseen.
proc bank_layout::rects {path layers} {
    set found {}
    dict for {layer list} [shapes $path] {
        if {$layer in $layers} {
            set found [concat $found $list]
        }
    }
    if {![llength $found]} {
        error "$path holds no [join $layers /]"
    }
    return $found
}

# Bounding box of rectangles
proc bank_layout::bbox {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $box bx0 by0 bx1 by1
        lassign $rect x0 y0 x1 y1
        set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
    }
    return $box
}

# Drawn extent over every layer
proc bank_layout::extent {path} {
    set rects {}
    dict for {layer list} [shapes $path] {
        set rects [concat $rects $list]
    }
    return [bbox $rects]
}

# Pitch recorded in a cell file, in grid units
proc bank_layout::recorded_pitch {path} {
    if {![regexp -line {^string\s+glomatch_pitch\s+(\S+)\s+(\S+)\s*$} [read_cell $path] -> width height]} {
        error "$path records no pitch"
    }
    return [list [units $width] [units $height]]
}

# Right edge of a cell, the width it records as its pitch
proc bank_layout::right_edge {path} {
    return [lindex [recorded_pitch $path] 0]
}

# Labels of a cell file
# Returns entries "NAME LAYER X0 Y0 X1 Y1 PORT" in grid units, with PORT 0 for a label that is no port.
proc bank_layout::labels {path} {
    set lines [split [read_cell $path] \n]
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^[fr]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)\s*$} $line -> layer x0 y0 x1 y1 name]} {
            continue
        }
        set port 0
        regexp {^port\s+(\d+)} [lindex $lines [expr {$index + 1}]] -> port
        lappend found [list $name $layer $x0 $y0 $x1 $y1 $port]
    }
    if {![llength $found]} {
        error "$path holds no labels"
    }
    return $found
}

# Port labels only
proc bank_layout::port_labels {path} {
    return [lsearch -all -inline -not -index 6 [labels $path] 0]
}

# Port names of a cell file in port order
# A dash stands for an index that no label carries, and names sharing an index are joined by a slash.
proc bank_layout::ports {path} {
    set names {}
    foreach label [port_labels $path] {
        lassign $label name layer x0 y0 x1 y1 port
        if {![dict exists $names $port] || $name ni [dict get $names $port]} {
            dict lappend names $port $name
        }
    }
    set order {}
    for {set port 1} {$port <= [tcl::mathfunc::max 0 {*}[dict keys $names]]} {incr port} {
        lappend order [expr {[dict exists $names $port] ? [join [dict get $names $port] /] : "-"}]
    }
    return $order
}

# Ports of a cell's schematic in order, continuation lines included
proc bank_layout::schematic_ports {cell} {
    set path [file join $parameters::root cells $cell.spice]
    set ports {}
    set inside 0
    foreach line [split [parameters::read_text $path] \n] {
        if {[regexp "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports $rest
            set inside 1
        } elseif {$inside && [regexp {^\+\s*(.*)$} $line -> rest]} {
            append ports " " $rest
        } else {
            set inside 0
        }
        if {$ports ne "" && !$inside} {
            break
        }
    }
    if {$ports eq ""} {
        error "cells/$cell.spice holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Area of a rectangle that the tiles of a plane cover
# Tiles of one plane never overlap, so their overlaps with the rectangle add up.
proc bank_layout::covered {rect tiles} {
    lassign $rect x0 y0 x1 y1
    set area 0
    foreach tile $tiles {
        lassign $tile tx0 ty0 tx1 ty1
        set across [expr {min($x1, $tx1) - max($x0, $tx0)}]
        set along [expr {min($y1, $ty1) - max($y0, $ty0)}]
        if {$across > 0 && $along > 0} {
            incr area [expr {$across * $along}]
        }
    }
    return $area
}

# Port labels that do not sit wholly on the metal they name
proc bank_layout::off_metal {path} {
    variable planes
    set shapes [shapes $path]
    set wrong {}
    foreach label [port_labels $path] {
        lassign $label name layer x0 y0 x1 y1
        if {![dict exists $planes $layer]} {
            lappend wrong "$name on $layer"
            continue
        }
        set tiles {}
        foreach part [dict get $planes $layer] {
            if {[dict exists $shapes $part]} {
                set tiles [concat $tiles [dict get $shapes $part]]
            }
        }
        set rect [list $x0 $y0 $x1 $y1]
        if {$x1 <= $x0 || $y1 <= $y0 || [covered $rect $tiles] != ($x1 - $x0) * ($y1 - $y0)} {
            lappend wrong "$name on $layer at [box_um $rect]"
        }
    }
    return $wrong
}

# Ports that fail to reach an edge on Metal3
# SIDE is left or right, and LEVELS maps a name to the bottom edge it must have, in um.
proc bank_layout::edge_ports {path names side {levels {}}} {
    variable planes
    variable tolerance
    set edge [expr {$side eq "left" ? 0 : [right_edge $path]}]
    set tiles [rects $path [dict get $planes metal3]]
    set labels [port_labels $path]
    set wrong {}
    foreach name $names {
        set found [lsearch -all -inline -index 0 $labels $name]
        if {[llength $found] != 1} {
            lappend wrong "$name has [llength $found] port labels"
            continue
        }
        lassign [lindex $found 0] name layer x0 y0 x1 y1
        set rect [list $x0 $y0 $x1 $y1]
        set reach [expr {$side eq "left" ? $x0 : $x1}]
        if {$layer ne "metal3"} {
            lappend wrong "$name on $layer"
        } elseif {$reach != $edge} {
            lappend wrong "$name ends at x [um $reach], not at the $side edge [um $edge]"
        } elseif {[covered $rect $tiles] != ($x1 - $x0) * ($y1 - $y0)} {
            lappend wrong "$name at [box_um $rect] is not wholly on Metal3"
        } elseif {[dict exists $levels $name] && abs($y0 - [units [dict get $levels $name]]) > [units $tolerance]} {
            lappend wrong "$name has its bottom edge at [um $y0], not at [format %.3f [dict get $levels $name]]"
        }
    }
    return $wrong
}

# Bottom edges of the words' drain and source lines in um
proc bank_layout::word_levels {} {
    variable foot
    variable pitch
    variable words
    variable drain_line
    variable source_line
    set levels {}
    for {set word 0} {$word < $words} {incr word} {
        set base [expr {$foot + $word * $pitch}]
        dict set levels D$word [expr {$base + $drain_line}]
        dict set levels S$word [expr {$base + $source_line}]
    }
    return $levels
}

# Metal3 shapes that overlap a word's widened lanes
# Count via2 and via3 as Metal3, since Magic keeps a via's metal as the via's own tile.
proc bank_layout::lane_hits {path} {
    variable planes
    variable lanes
    variable lane_space
    variable foot
    variable pitch
    variable words
    set hits {}
    foreach rect [rects $path [dict get $planes metal3]] {
        lassign $rect x0 y0 x1 y1
        for {set word 0} {$word < $words} {incr word} {
            set base [expr {$foot + $word * $pitch}]
            dict for {lane edges} $lanes {
                lassign $edges bottom top
                set low [units [expr {$base + $bottom - $lane_space}]]
                set high [units [expr {$base + $top + $lane_space}]]
                if {$y1 > $low && $y0 < $high} {
                    lappend hits "$lane of word $word: [box_um $rect]"
                }
            }
        }
    }
    return [lsort -unique $hits]
}

# N-wells closer to the right edge than the keepout, and the nearest distance in um
proc bank_layout::well_check {path} {
    variable well_keepout
    set edge [right_edge $path]
    set wrong {}
    set nearest ""
    foreach rect [rects $path nwell] {
        set distance [expr {$edge - [lindex $rect 2]}]
        if {$nearest eq "" || $distance < $nearest} {
            set nearest $distance
        }
        if {$distance < [units $well_keepout]} {
            lappend wrong "n-well at [box_um $rect] is [um $distance] um from the right edge"
        }
    }
    return [list $wrong [um $nearest]]
}

# Outer box of the ring, the extent of the substrate taps
# The ring encloses every other tap of the bank, so the taps' extent is the ring's.
proc bank_layout::ring_frame {path} {
    return [bbox [rects $path {psubdiff psubdiffcont}]]
}

# Edges that the ring reaches past
proc bank_layout::ring_overreach {path} {
    lassign [ring_frame $path] x0 y0 x1 y1
    set edge [right_edge $path]
    set wrong {}
    if {$x0 < 0} {
        lappend wrong "left by [um [expr {-$x0}]] um"
    }
    if {$y0 < 0} {
        lappend wrong "bottom by [um [expr {-$y0}]] um"
    }
    if {$x1 > $edge} {
        lappend wrong "right by [um [expr {$x1 - $edge}]] um"
    }
    return $wrong
}

# Write a copy of a cell file into the planted folder
proc bank_layout::write_copy {copy text} {
    set folder [file join $parameters::rundir planted]
    file mkdir $folder
    set target [file join $folder $copy.mag]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# Copy a cell file with lines added at the head of one section
proc bank_layout::plant_lines {path copy section lines} {
    set text [read_cell $path]
    if {![regsub "\n<< $section >>\n" $text "\n<< $section >>\n[join $lines \n]\n" text]} {
        error "$path has no $section section to plant into"
    }
    return [write_copy $copy $text]
}

# Copy a cell file with one rectangle in um added to a layer
proc bank_layout::plant {path copy layer rect} {
    return [plant_lines $path $copy $layer [list "rect [join [lmap value $rect {units $value}]]"]]
}

# Copy a cell file with the lines that match a pattern dropped
proc bank_layout::without {path copy pattern} {
    set text [read_cell $path]
    if {![regsub -line $pattern $text {} text]} {
        error "$path has no line matching '$pattern'"
    }
    return [write_copy $copy $text]
}

# Entries of a planted copy's result that the original's lacks
proc bank_layout::added {found original} {
    set result {}
    foreach item $found {
        if {$item ni $original} {
            lappend result $item
        }
    }
    return $result
}

# Path of a drawn cell
proc bank_layout::path {cell} {
    variable cells
    foreach {name command folder left right} $cells {
        if {$name eq $cell} {
            return [parameters::cell_path $folder $cell]
        }
    }
    error "no cell $cell in the suite"
}

# Ring box recorded for a cell
proc bank_layout::box {cell} {
    variable boxes
    if {![dict exists $boxes $cell]} {
        error "no ring box was recorded for $cell"
    }
    return [dict get $boxes $cell]
}

# Drawn state

test state-1.1 {ring_box in a fresh interpreter stops before any bank is drawn} -body {
    # Load the package into a child interpreter, which leaves this one's drawn state alone
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $parameters::root lib]]
        $child eval {package require glomatch}
        set status [catch {$child eval glomatch::bias_bank::ring_box} message]
        puts "  fresh interpreter: [expr {$status ? "error '$message'" : "returned '$message'"}]"
        list $status $message
    } finally {
        interp delete $child
    }
} -result {1 {glomatch: no bias bank has been drawn}}

# Parameter errors

foreach {cell command folder left right} $bank_layout::cells {
    bank_layout::use $command
    set tag [lindex [split $command :] end]

    test errors-$tag-2.1 "$tag with kit nokit is rejected" -body {
        parameters::reject ${tag}_kit bank_check {-kit nokit} \
            {kit nokit is not supported}
    } -result ok

    test errors-$tag-2.2 "$tag name 9bank is rejected" -body {
        parameters::reject ${tag}_name 9bank {} \
            {cell name '9bank' must start with a letter}
    } -result ok

    test errors-$tag-2.3 "$tag into a missing folder is rejected" -body {
        parameters::reject ${tag}_no_folder bank_check {} \
            {dir '.*absent' is not a folder} absent
    } -result ok

    test errors-$tag-2.4 "$tag with the unknown option -width is rejected" -body {
        parameters::reject ${tag}_unknown bank_check {-width 40} \
            {option '-width' is unknown}
    } -result ok

    test errors-$tag-2.5 "$tag with options not in pairs is rejected" -body {
        parameters::reject ${tag}_odd bank_check {-kit} \
            {options '.*' must come in pairs}
    } -result ok
}

# Cells

foreach {cell command folder left right} $bank_layout::cells {
    bank_layout::use $command

    test cells-$cell-3.1 "$cell writes its cell file and leaves no scratch folder" -body {
        set entries [parameters::build $folder $cell {}]
        puts "  $folder: $entries"

        # Record the ring box before the next bank replaces it
        if {[file exists [bank_layout::path $cell]]} {
            set box [glomatch::bias_bank::ring_box]
            dict set bank_layout::boxes $cell $box
            puts "  $cell: ring box [bank_layout::box_um [lmap value $box {bank_layout::units $value}]]"
        }
        list [lsearch -inline $entries $cell.mag] [lsearch -all -inline $entries .*]
    } -result [list $cell.mag {}]

    test cells-$cell-3.2 "$cell takes its guard ring" -body {
        set written [glomatch::guard_ring $cell -type pwell -width $bank_layout::ring_width \
            -box [bank_layout::box $cell] -space $bank_layout::ring_space \
            -dir [file join $parameters::rundir $folder]]
        puts "  $cell: wrote $written"
        expr {[file normalize $written] eq [file normalize [bank_layout::path $cell]]}
    } -result 1

    test cells-$cell-3.3 "$cell has its ports in the schematic's order" -body {
        set layout [bank_layout::ports [bank_layout::path $cell]]
        set schematic [bank_layout::schematic_ports $cell]
        puts "  $cell: layout ports $layout"
        expr {$layout eq $schematic ? "ok" : "layout {$layout} against schematic {$schematic}"}
    } -result ok

    test cells-$cell-3.4 "$cell labels every port on metal" -body {
        bank_layout::off_metal [bank_layout::path $cell]
    } -result {}

    test cells-$cell-3.5 "$cell runs D0 to D8 and S0 to S8 on Metal3 to the right edge at the MLSA's stubs" -body {
        set levels [bank_layout::word_levels]
        bank_layout::edge_ports [bank_layout::path $cell] [dict keys $levels] right $levels
    } -result {}

    test cells-$cell-3.6 "$cell runs [join $left {, }] on Metal3 to the left edge" -body {
        bank_layout::edge_ports [bank_layout::path $cell] $left left
    } -result {}

    test cells-$cell-3.7 "$cell runs [join $right {, }] on Metal3 to the right edge" -body {
        bank_layout::edge_ports [bank_layout::path $cell] $right right
    } -result {}

    test cells-$cell-3.8 "$cell keeps Metal3 0.3 um clear of the MLSO and VDDML lanes of every row" -body {
        set hits [bank_layout::lane_hits [bank_layout::path $cell]]
        puts "  $cell: [llength $hits] Metal3 shapes in the lanes"
        set hits
    } -result {}

    test cells-$cell-3.9 "$cell keeps its n-wells 1.6 um from the right edge" -body {
        lassign [bank_layout::well_check [bank_layout::path $cell]] wrong nearest
        puts "  $cell: nearest n-well $nearest um from the right edge"
        set wrong
    } -result {}

    test cells-$cell-3.10 "$cell holds its ring box inside the cell" -body {
        set path [bank_layout::path $cell]
        lassign [bank_layout::extent $path] ex0 ey0 ex1 ey1
        lassign [lmap value [bank_layout::box $cell] {bank_layout::units $value}] x0 y0 x1 y1
        set edge [bank_layout::right_edge $path]
        puts "  $cell: ring box [bank_layout::box_um [list $x0 $y0 $x1 $y1]] in a cell\
            [bank_layout::um $edge] um wide and [bank_layout::um $ey1] um high"
        list [expr {$x0 >= 0}] [expr {$y0 >= 0}] [expr {$x1 <= $edge}] [expr {$y1 <= $ey1}]
    } -result {1 1 1 1}

    test cells-$cell-3.11 "$cell draws its ring around the ring box" -body {
        set frame [bank_layout::ring_frame [bank_layout::path $cell]]
        set grow [bank_layout::units [expr {$bank_layout::ring_width + $bank_layout::ring_space}]]
        lassign [lmap value [bank_layout::box $cell] {bank_layout::units $value}] x0 y0 x1 y1
        set expected [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
        puts "  $cell: ring from [bank_layout::box_um $frame]"
        expr {$frame eq $expected ? "ok" : "ring [bank_layout::box_um $frame], expected [bank_layout::box_um $expected]"}
    } -result ok

    test cells-$cell-3.12 "$cell keeps its ring inside the left, bottom and right edges" -body {
        bank_layout::ring_overreach [bank_layout::path $cell]
    } -result {}

    test cells-$cell-3.13 "$cell records its drawn width and the row pitch" -body {
        set path [bank_layout::path $cell]
        lassign [bank_layout::extent $path] x0 y0 x1 y1
        lassign [bank_layout::recorded_pitch $path] width height
        puts "  $cell: pitch [bank_layout::um $width] by [bank_layout::um $height], drawn from x\
            [bank_layout::um $x0] to [bank_layout::um $x1]"
        list [expr {$x0 == 0}] [expr {$width == $x1 - $x0}] [bank_layout::um $height]
    } -result [list 1 1 [format %.3f $bank_layout::pitch]]
}

# Checks against planted faults
# Each fault is one shape added to a copy of the active bank, and each case counts only what the fault adds,
# so that it shows the check catching the fault whatever the drawn bank holds.

test planted-4.1 {a Metal3 shape in the MLSO lane of word 4 is reported} -body {
    set path [bank_layout::path bias_bank]
    set base [expr {$bank_layout::foot + 4 * $bank_layout::pitch}]
    set copy [bank_layout::plant $path lane_mlso metal3 [list 10.00 [expr {$base + 3.40}] 11.00 [expr {$base + 3.60}]]]
    bank_layout::added [bank_layout::lane_hits $copy] [bank_layout::lane_hits $path]
} -result {{MLSO of word 4: 10.000,43.970 to 11.000,44.170}}

test planted-4.2 {a Metal3 shape 0.2 um above the VDDML lane of word 8 is reported} -body {
    set path [bank_layout::path bias_bank]
    set base [expr {$bank_layout::foot + 8 * $bank_layout::pitch}]
    set copy [bank_layout::plant $path lane_margin metal3 [list 10.00 [expr {$base + 5.27}] 11.00 [expr {$base + 5.47}]]]
    bank_layout::added [bank_layout::lane_hits $copy] [bank_layout::lane_hits $path]
} -result {{VDDML of word 8: 10.000,76.920 to 11.000,77.120}}

test planted-4.3 {a Metal3 shape 0.3 um above the VDDML lane of word 8 is not reported} -body {
    set path [bank_layout::path bias_bank]
    set base [expr {$bank_layout::foot + 8 * $bank_layout::pitch}]
    set copy [bank_layout::plant $path lane_clear metal3 [list 10.00 [expr {$base + 5.37}] 11.00 [expr {$base + 5.57}]]]
    bank_layout::added [bank_layout::lane_hits $copy] [bank_layout::lane_hits $path]
} -result {}

test planted-4.4 {an n-well 1.0 um from the right edge is reported as the nearest} -body {
    set path [bank_layout::path bias_bank]
    set edge [bank_layout::um [bank_layout::right_edge $path]]
    set copy [bank_layout::plant $path well_near nwell [list [expr {$edge - 3.0}] 40.00 [expr {$edge - 1.0}] 42.00]]
    lassign [bank_layout::well_check $copy] wrong nearest
    lassign [bank_layout::well_check $path] original
    set found [bank_layout::added $wrong $original]
    list [llength $found] [string match "*40.000 * is 1.000 um from the right edge" [lindex $found 0]] $nearest
} -result {1 1 1.000}

test planted-4.5 {an n-well exactly 1.6 um from the right edge is accepted} -body {
    set path [bank_layout::path bias_bank]
    set edge [bank_layout::um [bank_layout::right_edge $path]]
    set copy [bank_layout::plant $path well_limit nwell [list [expr {$edge - 3.6}] 40.00 [expr {$edge - 1.6}] 42.00]]
    lassign [bank_layout::well_check $copy] wrong nearest
    lassign [bank_layout::well_check $path] original
    list [bank_layout::added $wrong $original] [expr {$nearest <= 1.6}]
} -result {{} 1}

test planted-4.6 {a substrate tap 0.1 um past the left edge is reported} -body {
    set copy [bank_layout::plant [bank_layout::path bias_bank] ring_left psubdiff {-0.10 20.00 0.40 21.00}]
    bank_layout::ring_overreach $copy
} -result {{left by 0.100 um}}

test planted-4.7 {a port label where no Metal3 lies is reported} -body {
    set path [bank_layout::path bias_bank]
    set copy [bank_layout::plant_lines $path label_off labels \
        {"flabel metal3 200 200 260 240 0 FreeSans 160 0 0 0 STRAY" "port 27 nsew"}]
    bank_layout::added [bank_layout::off_metal $copy] [bank_layout::off_metal $path]
} -result {{STRAY on metal3 at 1.000,1.000 to 1.300,1.200}}

test planted-4.8 {a cell file off the half-lambda grid stops the lane check} -body {
    set copy [bank_layout::without [bank_layout::path bias_bank] lambda_grid {^magscale 1 2\n}]
    bank_layout::lane_hits $copy
} -returnCodes error -match glob -result {*is not on the half-lambda grid}

test planted-4.9 {a cell file without n-well stops the n-well check} -body {
    set copy [bank_layout::without [bank_layout::path bias_bank] no_well {^<< nwell >>\n(rect[^\n]*\n)*}]
    bank_layout::well_check $copy
} -returnCodes error -match glob -result {*holds no nwell}

test planted-4.10 {a missing cell file stops the n-well check} -body {
    bank_layout::well_check [file join $parameters::rundir planted absent.mag]
} -returnCodes error -match glob -result {couldn't open*}

# Print the summary and leave Magic
cleanupTests
quit -noprompt
