# glomatch common-centroid pair

namespace eval glomatch::ccpair {
    # Unit order of the bottom and the top row
    variable patterns {{B A A B} {A B B A}}
    variable below {DA DB S}
    variable above {GA GB}
}

# Draw a common-centroid pair
#   name      cell name, written to DIR/NAME.mag
#   -type     nmos or pmos
#   -w        width of one unit in um, split over its fingers
#   -l        gate length in um
#   -fingers  fingers of one unit
#   -kit      process kit
#   -dir      folder for the cell file
# Each device is four units, ABBA over BAAB, with a dummy at both ends of each row.
proc glomatch::ccpair {name args} {
    set options [options {type "" w "" l "" fingers "" kit ihp-sg13g2 dir .} $args]
    dict with options {}

    # Check every parameter before drawing
    lassign [check_device $name $type $w $l $fingers $kit $dir] finger_width length
    return [ccpair::draw $name $type $finger_width $length $fingers $dir]
}

# Draw the checked pair
proc glomatch::ccpair::draw {name type finger_width length fingers dir} {
    variable patterns
    variable below
    variable above
    namespace upvar ::glomatch::rows gap gap bus_drop bus_drop bus_height bus_height bus_space bus_space \
        rail_height rail_height riser_width riser_width riser_space riser_space

    # Generate the unit and the dummy
    lassign [glomatch::rows::devices $name $type $finger_width $length $fingers $dir] unit dummy

    # Open a fresh cell
    glomatch::rows::fresh_cell $name

    # Place both rows with their rails and track levels
    set base 0
    set blocks {}
    foreach pattern $patterns {
        set rail_y1 [expr {$base + $rail_height}]
        set body_y0 [expr {$rail_y1 + $bus_space + [glomatch::rows::levels_height [llength $below]] + $bus_drop}]
        set placed [glomatch::rows::place [concat dummy $pattern dummy] $unit $dummy $body_y0 0]
        set pad_top {}
        foreach item $placed {
            foreach pad [dict get $item pads] {
                lappend pad_top [lindex $pad 3]
            }
        }
        set pad_top [tcl::mathfunc::max {*}$pad_top]
        set levels [dict create]
        foreach net $below level [glomatch::rows::levels_down [expr {$body_y0 - $bus_drop}] [llength $below]] {
            dict set levels $net $level
        }
        set level_y0 [expr {$pad_top + $bus_drop}]
        foreach net $above {
            dict set levels $net [list $level_y0 [expr {$level_y0 + $bus_height}]]
            set level_y0 [expr {$level_y0 + $bus_height + $bus_space}]
        }
        lappend blocks [dict create placed $placed rail_y0 $base rail_y1 $rail_y1 levels $levels]
        set base $level_y0
    }

    # Find the row extents
    set bodies {}
    foreach block $blocks {
        foreach item [dict get $block placed] {
            lappend bodies [dict get $item body]
        }
    }
    lassign [glomatch::device::bbox $bodies] row_x0 row_y0 row_x1 row_y1

    # Set one riser a net at the right end
    set risers [dict create]
    set x [expr {$row_x1 + $gap + $riser_width / 2}]
    foreach net [concat $above $below] {
        dict set risers $net $x
        set x [expr {$x + $riser_width + $riser_space}]
    }

    # Route each row to its tracks
    set tracks {}
    set join_x0 [expr {$row_x0 - $gap - $rail_height}]
    foreach block $blocks {
        set stubs [dict create]
        set index 0
        foreach item [dict get $block placed] {
            set element [dict get $item element]
            set strips [dict get $item strips]

            # Tie dummies down to the rail
            if {$element eq "dummy"} {
                glomatch::rows::tie_dummy $item [expr {$index == 0 ? "left" : "right"}]
                foreach strip $strips {
                    lassign $strip sx0 sy0 sx1 sy1
                    glomatch::device::paint_rect metal1 [list $sx0 [dict get $block rail_y0] $sx1 $sy0]
                }
                incr index
                continue
            }

            # Drop sources and drains
            set position 0
            foreach strip $strips {
                set net [expr {$position % 2 == 0 ? "S" : "D$element"}]
                glomatch::rows::drop $strip [dict get $block levels $net]
                dict lappend stubs $net [lindex $strip 0]
                incr position
            }

            # Raise the gate bar
            set bar [glomatch::device::bbox [dict get $item pads]]
            glomatch::device::paint_rect metal1 $bar
            set net G$element
            set centre [glomatch::rows::raise $bar [dict get $block levels $net]]
            dict lappend stubs $net [expr {$centre - $riser_width / 2}]
            incr index
        }

        # Draw the tracks out to their risers
        set block_tracks [dict create]
        dict for {net level} [dict get $block levels] {
            lassign $level ty0 ty1
            set x0 [tcl::mathfunc::min {*}[dict get $stubs $net]]
            set riser [dict get $risers $net]
            set rect [list $x0 $ty0 [expr {$riser + $riser_width / 2}] $ty1]
            glomatch::device::paint_rect metal2 $rect
            glomatch::rows::cut via2 $riser [expr {($ty0 + $ty1) / 2}]
            dict set block_tracks $net $rect
        }
        lappend tracks $block_tracks

        # Draw the tapped rail
        glomatch::rows::rail $type [list $join_x0 [dict get $block rail_y0] $row_x1 [dict get $block rail_y1]]
    }

    # Join the rows
    set first [lindex $tracks 0]
    set last [lindex $tracks end]
    dict for {net riser} $risers {
        set y0 [lindex [dict get $first $net] 1]
        set y1 [lindex [dict get $last $net] 3]
        glomatch::device::paint_rect metal3 [list [expr {$riser - $riser_width / 2}] $y0 [expr {$riser + $riser_width / 2}] $y1]
    }
    set rail_top [dict get [lindex $blocks end] rail_y1]
    glomatch::device::paint_rect metal1 [list $join_x0 0 [expr {$join_x0 + $rail_height}] $rail_top]

    # Cover the PMOS rows with one well
    set extent [list $join_x0 0 [expr {[dict get $risers S] + $riser_width / 2}] [lindex [dict get $last GB] 3]]
    glomatch::rows::well $type [list $extent]

    # Label the ports on the bottom row
    set index 1
    foreach net {DA DB GA GB S} {
        glomatch::rows::label_port $net metal2 [dict get $first $net] $index
        incr index
    }
    glomatch::rows::label_port [glomatch::rows::body_net $type] metal1 \
        [list $join_x0 0 $row_x1 $rail_height] $index

    # Save the cell
    return [glomatch::save_cell [file join $dir $name.mag]]
}
