# glomatch common procedures

package provide glomatch 0.1

namespace eval glomatch {
    variable kit ihp-sg13g2
    variable grid_um 0.005
    variable wmin_um 0.15
    variable lmin_um 0.13
    namespace export mirror ccpair matched_array guard_ring
}

# Raise a parameter error
proc glomatch::fail {message} {
    return -code error -errorcode {GLOMATCH PARAMETER} "glomatch: $message"
}

# Check the kit name and the loaded technology
proc glomatch::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        fail "kit $name is not supported, the only kit is $kit"
    }

    # Call Magic's own command, since its global alias fails when fully qualified
    if {[info commands ::magic::tech] eq ""} {
        fail "kit $kit needs Magic with the $kit technology loaded"
    }
    set loaded [::magic::tech name]
    if {$loaded ne $kit} {
        fail "kit $kit needs Magic's $kit technology, but $loaded is loaded"
    }
}

# Check a cell name
proc glomatch::check_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "cell name '$name' must start with a letter and hold only letters, digits and underscores"
    }
}

# Check a device type
proc glomatch::check_type {type} {
    if {$type ni {nmos pmos}} {
        fail "type '$type' is not a device type, use nmos or pmos"
    }
}

# Test for a plain decimal number
# Accept digits and one point only, since Tcl reads nan, inf, hex and leading-zero octal as numbers.
proc glomatch::is_decimal {value} {
    return [regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]
}

# Test for a positive whole number without leading zeros
proc glomatch::is_count {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

# Read a plain decimal number
proc glomatch::decimal {value} {
    scan $value %f number
    return $number
}

# Convert microns to internal grid units
proc glomatch::to_grid {um} {
    variable grid_um
    return [expr {int(round($um / $grid_um))}]
}

# Check that a length lies on the grid
proc glomatch::on_grid {um} {
    variable grid_um
    set units [expr {$um / $grid_um}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

# Check a dimension in microns
proc glomatch::check_length {parameter value minimum} {
    variable grid_um
    if {![is_decimal $value]} {
        fail "$parameter '$value' is not a number in microns"
    }
    set number [decimal $value]
    if {$number < $minimum - 1e-9} {
        fail "$parameter $value um is below the kit minimum of $minimum um"
    }
    if {![on_grid $number]} {
        fail "$parameter $value um is not on the $grid_um um grid"
    }
    return $number
}

# Check a count of fingers
proc glomatch::check_fingers {value} {
    if {![is_count $value]} {
        fail "fingers '$value' must be a positive integer, at least 1"
    }
}

# Check unit width and finger split
proc glomatch::check_width {width fingers} {
    variable wmin_um
    variable grid_um
    if {![is_decimal $width]} {
        fail "w '$width' is not a number in microns"
    }
    set finger [expr {[decimal $width] / double($fingers)}]
    if {$finger < $wmin_um - 1e-9} {
        if {$fingers == 1} {
            fail "w $width um is below the kit minimum of $wmin_um um"
        }
        fail "w $width um in $fingers fingers gives [format %.4g $finger] um a finger, below the kit minimum of $wmin_um um"
    }
    if {![on_grid $finger]} {
        fail "w $width um cannot be split into $fingers fingers on the $grid_um um grid"
    }
    return $finger
}

# Check a ratio list
proc glomatch::check_ratio {ratio} {
    if {[catch {llength $ratio} count] || $count < 2} {
        fail "ratio '$ratio' must be a list of at least two positive integers, reference first"
    }
    foreach part $ratio {
        if {![is_count $part]} {
            fail "ratio '$ratio' holds '$part', which is not a positive integer"
        }
    }
}

# Check the options every transistor generator shares
# Returns the finger width and the gate length in um.
proc glomatch::check_device {name type w l fingers kit dir} {
    variable lmin_um
    check_kit $kit
    check_name $name
    check_type $type
    check_fingers $fingers
    set finger_width [check_width $w $fingers]
    set length [check_length l $l $lmin_um]
    if {![file isdirectory $dir]} {
        fail "dir '$dir' is not a folder"
    }
    return [list $finger_width $length]
}

# Check the options of a cell with no sizes
# Returns the folder that the cell is written into.
proc glomatch::cell_folder {name arguments} {
    set options [options {dir . kit ihp-sg13g2} $arguments]
    check_kit [dict get $options kit]
    check_name $name
    set dir [dict get $options dir]
    if {![file isdirectory $dir]} {
        fail "dir '$dir' is not a folder"
    }
    return $dir
}

# Parse option pairs against defaults
proc glomatch::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "options '$arguments' must come in pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![regexp {^-([a-z]+)$} $key -> name] || ![dict exists $defaults $name]} {
            fail "option '$key' is unknown, use one of -[join [dict keys $defaults] { -}]"
        }
        dict set result $name $value
    }
    return $result
}

# Save the edit cell and check the file
# Save by plain name from inside the folder, since Magic renames a cell saved under a path.
proc glomatch::save_cell {path} {
    set name [file rootname [file tail $path]]
    set here [pwd]
    file delete $path
    select top cell
    cd [file dirname $path]
    try {
        save $name
    } finally {
        cd $here
    }
    if {![file exists $path]} {
        return -code error "glomatch: Magic did not write $path"
    }
    return $path
}

# Load a cell from its file in a folder, and come back
# Magic reads a subcell's file from the working folder, so change to the cell's folder to load it.
proc glomatch::load_from {cell folder} {
    set here [pwd]
    cd $folder
    try {
        load $cell -silent
    } finally {
        cd $here
    }
}

# Open a cell for drawing
# Take it from memory when loaded, else from its file, else start it empty.
proc glomatch::open_cell {name path} {
    set here [pwd]
    if {$name in [cellname list allcells]} {
        load $name -silent
    } elseif {[file exists $path]} {
        cd [file dirname $path]
        try {
            load $name -silent
        } finally {
            cd $here
        }
    } else {
        load $name -silent
        select top cell
        erase *
    }
    box 0 0 0 0
}
