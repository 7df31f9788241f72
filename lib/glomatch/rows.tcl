# glomatch device rows

namespace eval glomatch::rows {
    # Spacings in grid units of 0.005 um
    variable gap 60
    variable bus_drop 50
    variable bus_height 60
    variable bus_space 60
    variable rail_height 100
    variable contact_inset 14
    variable well_margin 60
    variable via_half 20
    variable tie_overlap 10
    variable riser_width 60
    variable riser_space 60
}

# Generate a unit and a one-finger dummy
proc glomatch::rows::devices {name type finger_width length fingers dir} {
    set scratch [file join $dir .glomatch_$name]
    try {
        set unit [glomatch::device::generate $type $finger_width $length $fingers $scratch]
        set dummy [glomatch::device::generate $type $finger_width $length 1 $scratch]
    } finally {
        file delete -force $scratch
    }
    return [list $unit $dummy]
}

# Open a cell and clear it
proc glomatch::rows::fresh_cell {name} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

# Width of a device body
proc glomatch::rows::body_width {geometry} {
    lassign [dict get $geometry body] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# Place a row of units and dummies
# Put each element's left body edge at its slot, so that a pitch of 0 packs the row at the gap.
proc glomatch::rows::place {elements unit dummy base pitch} {
    variable gap
    set placed {}
    set cursor 0
    set dy [expr {$base - [lindex [dict get $unit body] 1]}]
    foreach element $elements {
        set geometry [expr {$element eq "dummy" ? $dummy : $unit}]
        set dx [expr {$cursor - [lindex [dict get $geometry body] 0]}]
        glomatch::device::place $geometry $dx $dy
        set strips {}
        foreach strip [dict get $geometry strips] {
            lappend strips [glomatch::device::shift $strip $dx $dy]
        }
        set pads {}
        foreach pad [dict get $geometry pads] {
            lappend pads [glomatch::device::shift $pad $dx $dy]
        }
        set body [glomatch::device::shift [dict get $geometry body] $dx $dy]
        set wells {}
        foreach rect [glomatch::device::rects_of [dict get $geometry layers] nwell] {
            lappend wells [glomatch::device::shift $rect $dx $dy]
        }
        lappend placed [dict create element $element strips $strips pads $pads body $body wells $wells]
        if {$pitch > 0} {
            set cursor [expr {$cursor + $pitch}]
        } else {
            set cursor [expr {[lindex $body 2] + $gap}]
        }
    }
    return $placed
}

# Smallest pitch of a row
proc glomatch::rows::minimum_pitch {unit dummy} {
    variable gap
    return [expr {max([body_width $unit], [body_width $dummy]) + $gap}]
}

# Tie a dummy's gate to its outer strip
proc glomatch::rows::tie_dummy {item side} {
    variable tie_overlap
    set strips [dict get $item strips]
    set pads [dict get $item pads]
    if {$side eq "left"} {
        lassign [lindex $strips 0] sx0 sy0 sx1 sy1
        lassign [lindex $pads 0] px0 py0 px1 py1
        set rect [list $sx0 [expr {$sy1 - $tie_overlap}] [expr {$px0 + $tie_overlap}] $py1]
    } else {
        lassign [lindex $strips end] sx0 sy0 sx1 sy1
        lassign [lindex $pads end] px0 py0 px1 py1
        set rect [list [expr {$px1 - $tie_overlap}] [expr {$sy1 - $tie_overlap}] $sx1 $py1]
    }
    glomatch::device::paint_rect metal1 $rect
}

# Paint a square cut centred on a point
proc glomatch::rows::cut {layer x y} {
    variable via_half
    glomatch::device::paint_rect $layer [list [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]]
}

# Drop a strip to a Metal2 track level
proc glomatch::rows::drop {strip level} {
    lassign $strip sx0 sy0 sx1 sy1
    lassign $level ty0 ty1
    glomatch::device::paint_rect metal1 [list $sx0 $ty0 $sx1 $sy0]
    cut via1 [expr {($sx0 + $sx1) / 2}] [expr {($ty0 + $ty1) / 2}]
}

# Raise a gate bar to a Metal2 track level
proc glomatch::rows::raise {bar level} {
    variable riser_width
    lassign $bar bx0 by0 bx1 by1
    lassign $level ty0 ty1
    set centre [expr {($bx0 + $bx1) / 2}]
    set half [expr {$riser_width / 2}]
    glomatch::device::paint_rect metal1 [list [expr {$centre - $half}] $by1 [expr {$centre + $half}] $ty1]
    cut via1 $centre [expr {($ty0 + $ty1) / 2}]
    return $centre
}

# Height of a stack of track levels
proc glomatch::rows::levels_height {count} {
    variable bus_height
    variable bus_space
    return [expr {$count * $bus_height + ($count - 1) * $bus_space}]
}

# Stack track levels downwards from a top edge
proc glomatch::rows::levels_down {top count} {
    variable bus_height
    variable bus_space
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [list [expr {$top - $bus_height}] $top]
        set top [expr {$top - $bus_height - $bus_space}]
    }
    return $levels
}

# Draw a tapped rail
# Take a device type or a ring type, since a PMOS rail is an n-well tap and an NMOS rail a substrate tap.
proc glomatch::rows::rail {type rect} {
    variable contact_inset
    lassign $rect x0 y0 x1 y1
    set nwell [expr {$type in {pmos nwell}}]
    set tap [expr {$nwell ? "nsd" : "psd"}]
    set tap_contact [expr {$nwell ? "nsc" : "psc"}]
    glomatch::device::paint_rect $tap $rect
    glomatch::device::paint_rect $tap_contact [list [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
        [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]]
    glomatch::device::paint_rect metal1 $rect
}

# Cover PMOS rows with one well
proc glomatch::rows::well {type rects} {
    variable well_margin
    if {$type ne "pmos"} {
        return
    }
    lassign [glomatch::device::bbox $rects] x0 y0 x1 y1
    glomatch::device::paint_rect nwell [list [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
        [expr {$x1 + $well_margin}] [expr {$y1 + $well_margin}]]
}

# Label a port on metal
proc glomatch::rows::label_port {name layer rect index} {
    lassign $rect x0 y0 x1 y1
    box ${x0}i ${y0}i ${x1}i ${y1}i
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# Name of the body net
proc glomatch::rows::body_net {type} {
    return [expr {$type eq "pmos" ? "VDD" : "VSS"}]
}
