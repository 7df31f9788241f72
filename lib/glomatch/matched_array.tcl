# glomatch matched array

namespace eval glomatch::matched_array {}

# Draw a matched array
#   name      cell name, written to DIR/NAME.mag
#   -type     nmos or pmos
#   -w        width of one device in um, split over its fingers
#   -l        gate length in um
#   -fingers  fingers of one device
#   -count    number of devices, not counting the two dummies
#   -pitch    device pitch along the row in um, or min for the smallest
#   -sources  shared for one source net, separate for one a device
#   -direction row, or column for the row turned upright
#   -kit      process kit
#   -dir      folder for the cell file
proc glomatch::matched_array {name args} {
    set options [options {type "" w "" l "" fingers "" count "" pitch min sources shared direction row
        kit ihp-sg13g2 dir .} $args]
    dict with options {}

    # Check every parameter before drawing
    lassign [check_device $name $type $w $l $fingers $kit $dir] finger_width length
    if {![is_count $count]} {
        fail "count '$count' must be a positive integer, at least 1"
    }
    if {$pitch ne "min"} {
        set pitch [check_length pitch $pitch 0]
    }
    if {$sources ni {shared separate}} {
        fail "sources '$sources' is not a source arrangement, use shared or separate"
    }
    if {$direction ni {row column}} {
        fail "direction '$direction' is not a direction, use row or column"
    }
    return [matched_array::draw $name $type $finger_width $length $fingers $count $pitch $sources $direction $dir]
}

# Names of the array's ports
proc glomatch::matched_array::ports {type count sources} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names D$k
    }
    lappend names G
    if {$sources eq "shared"} {
        lappend names S
    } else {
        for {set k 1} {$k <= $count} {incr k} {
            lappend names S$k
        }
    }
    lappend names [glomatch::rows::body_net $type]
    return $names
}

# Draw the checked array
proc glomatch::matched_array::draw {name type finger_width length fingers count pitch sources direction dir} {
    namespace upvar ::glomatch::rows bus_drop bus_drop bus_space bus_space rail_height rail_height

    # Generate the device and the dummy
    lassign [glomatch::rows::devices $name $type $finger_width $length $fingers $dir] unit dummy

    # Check the pitch against the device
    set smallest [glomatch::rows::minimum_pitch $unit $dummy]
    if {$pitch eq "min"} {
        set step $smallest
    } else {
        set step [glomatch::to_grid $pitch]
        if {$step < $smallest} {
            glomatch::fail "pitch $pitch um is below the smallest pitch of [format %g [expr {$smallest * 0.005}]] um for this device"
        }
    }

    # Open a fresh cell
    glomatch::rows::fresh_cell $name

    # Place the row above its drain, source and rail levels
    set body_y0 [expr {$rail_height + $bus_space + [glomatch::rows::levels_height 2] + $bus_drop}]
    set elements [concat dummy [lrepeat $count unit] dummy]
    set placed [glomatch::rows::place $elements $unit $dummy $body_y0 $step]
    lassign [glomatch::rows::levels_down [expr {$body_y0 - $bus_drop}] 2] drain_level source_level
    set bodies {}
    foreach item $placed {
        lappend bodies [dict get $item body]
    }
    lassign [glomatch::device::bbox $bodies] row_x0 row_y0 row_x1 row_y1

    # Route each device
    set labels [dict create]
    set gate_pads {}
    set source_strips {}
    set index 0
    foreach item $placed {
        set strips [dict get $item strips]

        # Tie dummies down to the rail
        if {[dict get $item element] eq "dummy"} {
            glomatch::rows::tie_dummy $item [expr {$index == 0 ? "left" : "right"}]
            foreach strip $strips {
                lassign $strip sx0 sy0 sx1 sy1
                glomatch::device::paint_rect metal1 [list $sx0 0 $sx1 $sy0]
            }
            incr index
            continue
        }

        # Drop drains and sources to their levels
        set gate_pads [concat $gate_pads [dict get $item pads]]
        set position 0
        foreach strip $strips {
            if {$position % 2} {
                glomatch::rows::drop $strip $drain_level
            } else {
                glomatch::rows::drop $strip $source_level
                lappend source_strips $strip
            }
            incr position
        }

        # Draw the device's own drain and source bars
        lassign [dict get $item body] bx0 by0 bx1 by1
        set drain [concat $bx0 [lindex $drain_level 0] $bx1 [lindex $drain_level 1]]
        glomatch::device::paint_rect metal2 $drain
        dict set labels D$index $drain
        if {$sources eq "separate"} {
            set source [concat $bx0 [lindex $source_level 0] $bx1 [lindex $source_level 1]]
            glomatch::device::paint_rect metal2 $source
            dict set labels S$index $source
        }
        incr index
    }

    # Draw the shared source track
    if {$sources eq "shared"} {
        set span [glomatch::device::bbox $source_strips]
        set source [list [lindex $span 0] [lindex $source_level 0] [lindex $span 2] [lindex $source_level 1]]
        glomatch::device::paint_rect metal2 $source
        dict set labels S $source
    }

    # Join every gate in one bar
    set bar [glomatch::device::bbox $gate_pads]
    glomatch::device::paint_rect metal1 $bar
    dict set labels G $bar

    # Draw the tapped rail and the well
    set rail [list $row_x0 0 $row_x1 $rail_height]
    glomatch::rows::rail $type $rail
    set body_net [glomatch::rows::body_net $type]
    dict set labels $body_net $rail
    set wells [list $rail [list $row_x0 0 $row_x1 $row_y1]]
    foreach item $placed {
        set wells [concat $wells [dict get $item wells]]
    }
    glomatch::rows::well $type $wells

    # Label the ports
    set index 1
    foreach net [ports $type $count $sources] {
        set layer [expr {$net in [list G $body_net] ? "metal1" : "metal2"}]
        glomatch::rows::label_port $net $layer [dict get $labels $net] $index
        incr index
    }

    # Turn a column upright
    # Rotate a quarter turn counterclockwise, so that the first device ends at the bottom.
    if {$direction eq "column"} {
        set margin 1000
        box [expr {$row_x0 - $margin}]i [expr {-$margin}]i [expr {$row_x1 + $margin}]i [expr {$row_y1 + $margin}]i
        select area
        clockwise 270
        select clear
    }

    # Save the cell
    return [glomatch::save_cell [file join $dir $name.mag]]
}
