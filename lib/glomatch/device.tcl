# glomatch device wrapper

namespace eval glomatch::device {
    variable cache [dict create]
}

# Read layer rectangles from a cell file
proc glomatch::device::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Scale lambda files to the half-lambda grid
    set scale 2
    if {[regexp -line {^magscale\s+1\s+2\s*$} $text]} {
        set scale 1
    }

    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer eq "checkpaint"} {
            continue
        }
        if {![string match "rect *" $line]} {
            continue
        }
        if {![regexp {^rect\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)$} $line -> x0 y0 x1 y1]} {
            return -code error "glomatch: device file $path has an unreadable line '$line'"
        }
        dict lappend layers $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
            [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    }
    if {[dict size $layers] == 0} {
        return -code error "glomatch: device file $path holds no geometry"
    }
    return $layers
}

# Rectangles of one layer, empty when absent
proc glomatch::device::rects_of {layers layer} {
    if {[dict exists $layers $layer]} {
        return [dict get $layers $layer]
    }
    return {}
}

# Bounding box of rectangles
proc glomatch::device::bbox {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$box eq {}} {
            set box $rect
            continue
        }
        lassign $box bx0 by0 bx1 by1
        set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
            [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
    }
    return $box
}

# Test whether two rectangles touch or overlap
proc glomatch::device::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Metal1 shape around each contact, sorted by x
proc glomatch::device::terminals {layers contact} {
    set metal [concat [rects_of $layers metal1] [rects_of $layers $contact]]
    set result {}
    foreach cut [rects_of $layers $contact] {
        set shape [list $cut]
        foreach rect $metal {
            if {[touch $rect $cut]} {
                lappend shape $rect
            }
        }
        lappend result [bbox $shape]
    }
    return [lsort -integer -index 0 $result]
}

# Generate a device and return its geometry
proc glomatch::device::generate {type width length fingers scratch} {
    variable cache
    set key [list $type $width $length $fingers]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    # Draw through the kit generator with vias off
    # Vias stay off because the generator's own leave Metal2 islands below the minimum area.
    set work glomatch_scratch_[dict size $cache]
    load $work -silent
    box 0 0 0 0
    set instance device_[dict size $cache]
    magic::gencell sg13g2::sg13_lv_$type $instance w $width l $length nf $fingers \
        viasrc 0 viadrn 0 viagate 0 botc 0 topc 1 doports 0 guard 0
    set selected [what -list]
    set celldef [lindex [lindex $selected 2] 0 1]
    if {$celldef eq ""} {
        return -code error "glomatch: the kit generator drew no $type device for w $width l $length nf $fingers"
    }

    # Save the device and read it back
    file mkdir $scratch
    set path [file join $scratch $celldef.mag]
    load $celldef
    save $path
    set layers [read_mag $path]
    file delete $path

    # Collect the terminals
    set contact [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    set body {}
    dict for {layer rects} $layers {
        if {$layer ni {nwell pwell labels}} {
            set body [concat $body $rects]
        }
    }
    set geometry [dict create \
        layers $layers \
        strips [terminals $layers $contact] \
        pads [terminals $layers polycont] \
        body [bbox $body]]
    if {[llength [dict get $geometry strips]] != $fingers + 1 || [llength [dict get $geometry pads]] != $fingers} {
        return -code error "glomatch: the kit generator drew an unexpected $type device for w $width l $length nf $fingers"
    }
    dict set cache $key $geometry
    return $geometry
}

# Paint a device's layers at an offset
proc glomatch::device::place {geometry dx dy} {
    dict for {layer rects} [dict get $geometry layers] {
        if {$layer in {labels properties}} {
            continue
        }
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            box [expr {$x0 + $dx}]i [expr {$y0 + $dy}]i [expr {$x1 + $dx}]i [expr {$y1 + $dy}]i
            paint $layer
        }
    }
}

# Shift a rectangle
proc glomatch::device::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Paint one rectangle
proc glomatch::device::paint_rect {layer rect} {
    lassign $rect x0 y0 x1 y1
    box ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}
