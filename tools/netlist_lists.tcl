# Netlist list helpers

# Join numbered names
proc names {prefix count} {
    set out {}
    for {set index 0} {$index < $count} {incr index} {
        lappend out $prefix$index
    }
    return $out
}

# Wrap a long port list
proc wrap {items} {
    set lines {}
    set line "+"
    foreach item $items {
        if {[string length "$line $item"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $item"
    }
    lappend lines $line
    return [join $lines \n]
}

# Take the output folder from the command line
proc output_folder {default} {
    global argv
    if {[llength $argv] > 0} {
        return [file normalize [lindex $argv 0]]
    }
    return $default
}
