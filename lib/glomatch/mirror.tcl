# glomatch ratioed current mirror

namespace eval glomatch::mirror {}

# Spread counts of items evenly along a row
proc glomatch::mirror::spread {counts} {
    set slots {}
    set device 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $count}] $device]
        }
        incr device
    }
    set order {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {
        lappend order [lindex $slot 1]
    }
    return $order
}

# Order units about a common centroid
# Mirror a half row when every count is even, or put the one odd device at the centre.
# Other mixes (such as 1:1) have no common centroid and are spread along the row.
proc glomatch::mirror::pattern {counts} {
    set odd {}
    set device 0
    foreach count $counts {
        if {$count % 2} {
            lappend odd $device
        }
        incr device
    }
    if {[llength $odd] > 1} {
        return [spread $counts]
    }
    set half {}
    foreach count $counts {
        lappend half [expr {$count / 2}]
    }
    set left [spread $half]
    return [concat $left $odd [lreverse $left]]
}

# Names of the mirror's ports
proc glomatch::mirror::ports {type outputs} {
    set names IN
    if {$outputs == 1} {
        lappend names OUT
    } else {
        for {set k 1} {$k <= $outputs} {incr k} {
            lappend names OUT$k
        }
    }
    lappend names [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    return $names
}

# Draw a ratioed current mirror
#   name      cell name, written to DIR/NAME.mag
#   -type     nmos or pmos
#   -w        width of one unit in um, split over its fingers
#   -l        gate length in um
#   -fingers  fingers of one unit
#   -ratio    units of the reference and of each output, such as {1 4}
#   -kit      process kit
#   -dir      folder for the cell file
proc glomatch::mirror {name args} {
    set options [options {type "" w "" l "" fingers "" ratio "" kit ihp-sg13g2 dir .} $args]
    dict with options {}

    # Check every parameter before drawing
    lassign [check_device $name $type $w $l $fingers $kit $dir] finger_width length
    check_ratio $ratio
    return [mirror::draw $name $type $finger_width $length $fingers $ratio $dir]
}

# Draw the checked mirror
proc glomatch::mirror::draw {name type finger_width length fingers ratio dir} {
    namespace upvar ::glomatch::rows gap gap bus_drop bus_drop bus_height bus_height bus_space bus_space \
        rail_height rail_height well_margin well_margin via_half via_half

    # Generate the unit and the dummy
    lassign [glomatch::rows::devices $name $type $finger_width $length $fingers $dir] unit dummy

    # Open a fresh cell
    glomatch::rows::fresh_cell $name

    # Place dummies and units in one row
    set order [pattern $ratio]
    set elements [concat [list dummy] $order [list dummy]]
    set cursor 0
    set placed {}
    foreach element $elements {
        set geometry [expr {$element eq "dummy" ? $dummy : $unit}]
        set dx [expr {$cursor - [lindex [dict get $geometry body] 0]}]
        glomatch::device::place $geometry $dx 0
        lappend placed [list $element $geometry $dx]
        set cursor [expr {[lindex [dict get $geometry body] 2] + $dx + $gap}]
    }

    # Find the row extents
    set bodies {}
    set wells {}
    foreach item $placed {
        lassign $item element geometry dx
        lappend bodies [glomatch::device::shift [dict get $geometry body] $dx 0]
        foreach rect [glomatch::device::rects_of [dict get $geometry layers] nwell] {
            lappend wells [glomatch::device::shift $rect $dx 0]
        }
    }
    lassign [glomatch::device::bbox $bodies] row_x0 row_y0 row_x1 row_y1

    # Set the bus and rail levels
    set outputs [expr {[llength $ratio] - 1}]
    set buses {}
    set top [expr {$row_y0 - $bus_drop}]
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend buses [list [expr {$top - $bus_height}] $top]
        set top [expr {$top - $bus_height - $bus_space}]
    }
    set rail_y1 $top
    set rail_y0 [expr {$rail_y1 - $rail_height}]

    # Sort strips and pads by net
    set gate_rects {}
    set reference_strips {}
    set rail_strips {}
    set drain_strips [dict create]
    set ties {}
    foreach item $placed {
        lassign $item element geometry dx
        set strips {}
        foreach strip [dict get $geometry strips] {
            lappend strips [glomatch::device::shift $strip $dx 0]
        }
        set pads {}
        foreach pad [dict get $geometry pads] {
            lappend pads [glomatch::device::shift $pad $dx 0]
        }
        if {$element eq "dummy"} {
            set rail_strips [concat $rail_strips $strips]
            lappend ties [list $strips $pads [expr {[llength $ties] == 0 ? "left" : "right"}]]
            continue
        }
        set gate_rects [concat $gate_rects $pads]
        set index 0
        foreach strip $strips {
            if {$index % 2 == 0} {
                lappend rail_strips $strip
            } elseif {$element == 0} {
                lappend reference_strips $strip
            } else {
                dict lappend drain_strips $element $strip
            }
            incr index
        }
    }

    # Tie each dummy gate to its outer strip
    foreach tie $ties {
        lassign $tie strips pads side
        glomatch::rows::tie_dummy [dict create strips $strips pads $pads] $side
    }

    # Join gates and reference drains in one bar
    set bar [glomatch::device::bbox [concat $gate_rects $reference_strips]]
    lassign [lindex $gate_rects 0] gx0 gy0 gx1 gy1
    set bar [list [lindex $bar 0] $gy0 [lindex $bar 2] $gy1]
    glomatch::device::paint_rect metal1 $bar
    foreach strip $reference_strips {
        lassign $strip sx0 sy0 sx1 sy1
        glomatch::device::paint_rect metal1 [list $sx0 $sy1 $sx1 $gy0]
    }

    # Run sources and dummies down to the rail
    foreach strip $rail_strips {
        lassign $strip sx0 sy0 sx1 sy1
        glomatch::device::paint_rect metal1 [list $sx0 $rail_y1 $sx1 $sy0]
    }

    # Draw each output bus with its drain vias
    set bus_rects {}
    for {set k 1} {$k <= $outputs} {incr k} {
        lassign [lindex $buses [expr {$k - 1}]] by0 by1
        set strips [dict get $drain_strips $k]
        set span [glomatch::device::bbox [concat $strips $reference_strips]]
        set rect [list [lindex $span 0] $by0 [lindex $span 2] $by1]
        glomatch::device::paint_rect metal2 $rect
        lappend bus_rects $rect
        set centre_y [expr {($by0 + $by1) / 2}]
        foreach strip $strips {
            lassign $strip sx0 sy0 sx1 sy1
            glomatch::device::paint_rect metal1 [list $sx0 $by0 $sx1 $sy0]
            set centre_x [expr {($sx0 + $sx1) / 2}]
            glomatch::device::paint_rect via1 [list [expr {$centre_x - $via_half}] [expr {$centre_y - $via_half}] \
                [expr {$centre_x + $via_half}] [expr {$centre_y + $via_half}]]
        }
    }

    # Draw the tapped rail
    set rail [list $row_x0 $rail_y0 $row_x1 $rail_y1]
    glomatch::rows::rail $type $rail

    # Cover the row and the tap with one well
    if {$type eq "pmos"} {
        lassign [glomatch::device::bbox $wells] wx0 wy0 wx1 wy1
        set well [list [expr {min($wx0, $row_x0 - $well_margin)}] [expr {$rail_y0 - $well_margin}] \
            [expr {max($wx1, $row_x1 + $well_margin)}] $wy1]
        glomatch::device::paint_rect nwell $well
    }

    # Label the ports
    set names [ports $type $outputs]
    glomatch::rows::label_port [lindex $names 0] metal1 $bar 1
    for {set k 1} {$k <= $outputs} {incr k} {
        glomatch::rows::label_port [lindex $names $k] metal2 [lindex $bus_rects [expr {$k - 1}]] [expr {$k + 1}]
    }
    glomatch::rows::label_port [lindex $names end] metal1 $rail [llength $names]

    # Save the cell
    return [glomatch::save_cell [file join $dir $name.mag]]
}
