# glomatch guard ring

namespace eval glomatch::guard_ring {
    # Spacings in grid units of 0.005 um
    variable well_margin 60
    variable minimum_width 60
}

# Draw a closed tap ring
#   name      cell name, DIR/NAME.mag, drawn into when it exists
#   -type     pwell for a substrate tap ring, nwell for an n-well tap ring
#   -width    ring width in um
#   -box      inner box {x0 y0 x1 y1} in um, or cell for the cell's own extent
#   -space    clearance from the box to the ring in um
#   -net      name of the ring's net, VSS or VDD by default
#   -kit      process kit
#   -dir      folder for the cell file
proc glomatch::guard_ring {name args} {
    set options [options {type "" width 0.3 box cell space 0.3 net "" kit ihp-sg13g2 dir .} $args]
    dict with options {}

    # Check every parameter before drawing
    check_kit $kit
    check_name $name
    if {$type ni {pwell nwell}} {
        fail "type '$type' is not a ring type, use pwell or nwell"
    }
    set ring_width [to_grid [check_length width $width [expr {$guard_ring::minimum_width * $glomatch::grid_um}]]]
    set clearance [to_grid [check_length space $space 0]]
    if {![file isdirectory $dir]} {
        fail "dir '$dir' is not a folder"
    }
    if {$net eq ""} {
        set net [expr {$type eq "pwell" ? "VSS" : "VDD"}]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "net '$net' must start with a letter and hold only letters, digits and underscores"
    }

    # Find the inner box
    set path [file join $dir $name.mag]
    if {$box eq "cell"} {
        if {![file exists $path]} {
            fail "box cell needs $path, which does not exist"
        }
        set layers [glomatch::device::read_mag $path]
        set rects {}
        dict for {layer list} $layers {
            if {$layer ni {labels properties}} {
                set rects [concat $rects $list]
            }
        }
        set inner [glomatch::device::bbox $rects]
        set well_inside [expr {[llength [glomatch::device::rects_of $layers nwell]] > 0}]
    } else {
        if {[catch {llength $box} count] || $count != 4} {
            fail "box '$box' must be four numbers {x0 y0 x1 y1} in um, or cell"
        }
        set inner {}
        foreach value $box {
            if {![regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value] || ![on_grid [expr {abs($value)}]]} {
                fail "box '$box' holds '$value', which is not a number on the $glomatch::grid_um um grid"
            }
            lappend inner [to_grid $value]
        }
        lassign $inner x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            fail "box '$box' is empty, x1 and y1 must exceed x0 and y0"
        }
        set well_inside 0
        if {[file exists $path]} {
            foreach well [glomatch::device::rects_of [glomatch::device::read_mag $path] nwell] {
                if {[glomatch::device::touch $well $inner]} {
                    set well_inside 1
                }
            }
        }
    }
    return [guard_ring::draw $name $type $ring_width $clearance $inner $net $path $well_inside]
}

# Draw the checked ring
proc glomatch::guard_ring::draw {name type ring_width clearance inner net path well_inside} {
    variable well_margin

    # Open the cell or a fresh one
    glomatch::open_cell $name $path

    # Place the four sides
    lassign $inner ix0 iy0 ix1 iy1
    set x0 [expr {$ix0 - $clearance - $ring_width}]
    set y0 [expr {$iy0 - $clearance - $ring_width}]
    set x1 [expr {$ix1 + $clearance + $ring_width}]
    set y1 [expr {$iy1 + $clearance + $ring_width}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $ring_width}]] \
        [list $x0 [expr {$y1 - $ring_width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $ring_width}] $y1] \
        [list [expr {$x1 - $ring_width}] $y0 $x1 $y1]]

    # Paint tap, contacts and metal on every side
    foreach side $sides {
        glomatch::rows::rail $type $side
    }

    # Put an n-well under the tap
    # Fill the inside too when it holds n-well already, since a narrow notch between two wells breaks the spacing rule.
    if {$type eq "nwell"} {
        set wells {}
        if {$well_inside} {
            lappend wells [list $x0 $y0 $x1 $y1]
        } else {
            set wells $sides
        }
        foreach well $wells {
            lassign $well wx0 wy0 wx1 wy1
            glomatch::device::paint_rect nwell [list [expr {$wx0 - $well_margin}] [expr {$wy0 - $well_margin}] \
                [expr {$wx1 + $well_margin}] [expr {$wy1 + $well_margin}]]
        }
    }

    # Label the ring on its bottom side
    # Make it a port only when the cell has none of that name, since the ring joins that net through the body.
    lassign [lindex $sides 0] lx0 ly0 lx1 ly1
    box ${lx0}i ${ly0}i ${lx1}i ${ly1}i
    label $net FreeSans 0.1um 0 0 0 c metal1
    set last 0
    set known 0
    set index [port first]
    while {$index != -1} {
        if {[port $index name] eq $net} {
            set known 1
        }
        set last [expr {max($last, $index)}]
        set index [port $index next]
    }
    if {!$known} {
        box ${lx0}i ${ly0}i ${lx1}i ${ly1}i
        port make [expr {$last + 1}]
    }

    # Save the cell
    return [glomatch::save_cell $path]
}
