# Generator parameter test support

# Read by the parameter suites after they set parameters::root, rundir, generator and good.

# Start from an empty run folder
file delete -force $parameters::rundir
file mkdir $parameters::rundir

# Make an empty folder for one case
proc parameters::fresh_folder {case} {
    variable rundir
    set folder [file join $rundir $case]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# List a folder, hidden entries included
proc parameters::entries {folder} {
    set names [glob -nocomplain -tails -directory $folder *]
    foreach name [glob -nocomplain -tails -types hidden -directory $folder *] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Build an option list from the good values
proc parameters::arguments {{changes {}} {dropped {}}} {
    variable good
    set values [dict merge $good $changes]
    foreach key $dropped {
        dict unset values $key
    }
    set result {}
    dict for {key value} $values {
        lappend result -$key $value
    }
    return $result
}

# Run one bad call and judge its error and folder
# The call gets -dir last, pointing at the case folder or at TARGET inside it.
# Returns ok, or every problem found.
proc parameters::reject {case name arguments pattern {target ""}} {
    set folder [fresh_folder $case]
    set directory [expr {$target eq "" ? $folder : [file join $folder $target]}]
    variable generator
    set status [catch {$generator $name {*}$arguments -dir $directory} message options]
    puts "  $case: [expr {$status == 1 ? "error '$message'" : "no error, returned '$message'"}]"

    # Judge the error
    set problems {}
    if {$status != 1} {
        lappend problems "the call raised no error"
    } else {
        if {![regexp -- $pattern $message]} {
            lappend problems "message '$message' does not match '$pattern'"
        }
        set code [dict get $options -errorcode]
        if {$code ne {GLOMATCH PARAMETER}} {
            lappend problems "error code '$code' is not a parameter error"
        }
    }

    # Judge the folder
    if {[file exists [file join $directory $name.mag]]} {
        lappend problems "$name.mag was written"
    }
    set left [entries $folder]
    if {$target ne "" && [file exists $directory]} {
        lappend problems "folder $target was created"
    } elseif {[llength $left]} {
        lappend problems "folder holds $left"
    }

    if {[llength $problems]} {
        return [join $problems "; "]
    }
    return ok
}

# Build one good cell and judge the folder
# Returns the folder's entries after the build, or the build's error.
proc parameters::build {case name arguments} {
    variable generator
    set folder [fresh_folder $case]
    if {[catch {$generator $name {*}$arguments -dir $folder} path]} {
        puts "  $case: error '$path'"
        return "build failed: $path"
    }
    puts "  $case: wrote $path"
    if {[file normalize $path] ne [file normalize [file join $folder $name.mag]]} {
        return "returned $path"
    }
    return [entries $folder]
}

# Read a whole file
proc parameters::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Path of a built cell
proc parameters::cell_path {case name} {
    variable rundir
    return [file join $rundir $case $name.mag]
}

# Names of the port labels in a cell file
# A label off metal1 and metal2, or without a port line, is marked after its name.
proc parameters::port_labels {path} {
    set lines [split [read_text $path] \n]
    set names {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^flabel\s+(\S+)\s.*\s(\S+)\s*$} $line -> layer name]} {
            continue
        }
        if {$layer ni {metal1 metal2}} {
            append name "($layer)"
        }
        if {![regexp {^port\s+\d+} [lindex $lines [expr {$index + 1}]]]} {
            append name "(no port)"
        }
        lappend names $name
    }
    return [lsort $names]
}

# Gate sizes and count in a cell file
# Returns the distinct {L W} pairs in um and the number of gates.
proc parameters::gates {path layer} {
    variable grid_um
    set text [read_text $path]
    if {![regexp -line {^magscale\s+1\s+2\s*$} $text]} {
        error "$path is not on the half-lambda grid"
    }
    set sizes {}
    set count 0
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend sizes [list [format %.3f [expr {($x1 - $x0) * $grid_um}]] \
                [format %.3f [expr {($y1 - $y0) * $grid_um}]]]
            incr count
        }
    }
    return [list [lsort -unique $sizes] $count]
}
