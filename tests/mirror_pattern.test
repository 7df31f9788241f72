# Mirror unit pattern

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# Report each case as it runs
tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

# Locate the project and its run folder
namespace eval pattern {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rundir [file join $root build tests mirror_pattern]
}

# Load the package
lappend auto_path [file join $pattern::root lib]
package require glomatch

# Start from an empty run folder
file delete -force $pattern::rundir
file mkdir $pattern::rundir

# Count each device in a row
proc pattern::counts {row devices} {
    set result {}
    for {set device 0} {$device < $devices} {incr device} {
        lappend result [llength [lsearch -all -exact $row $device]]
    }
    return $result
}

# Judge a row against its ratio
# Returns ok, or each device whose count or mean position is wrong.
proc pattern::judge {ratio row} {
    set problems {}
    set devices [llength $ratio]
    set got [counts $row $devices]
    if {$got ne $ratio} {
        lappend problems "counts $got, want $ratio"
    }

    # Compare each device's mean position with the row centre
    set centre [expr {([llength $row] - 1) / 2.0}]
    for {set device 0} {$device < $devices} {incr device} {
        set positions [lsearch -all -exact $row $device]
        if {[llength $positions] == 0} {
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
        if {abs($mean - $centre) > 1e-9} {
            lappend problems "device $device centred at $mean, row centre $centre"
        }
    }

    if {[llength $problems]} {
        return "row {$row}: [join $problems {; }]"
    }
    return ok
}

# List a folder, hidden entries included
proc pattern::entries {folder} {
    set names [glob -nocomplain -tails -directory $folder *]
    foreach name [glob -nocomplain -tails -types hidden -directory $folder *] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Call the generator outside Magic and judge its error and folder
proc pattern::outside_magic {case arguments expected} {
    variable rundir
    set folder [file join $rundir $case]
    file delete -force $folder
    file mkdir $folder
    set status [catch {glomatch::mirror mirror_check {*}$arguments -dir $folder} message]
    puts "  $case: [expr {$status == 1 ? "error '$message'" : "no error, returned '$message'"}]"

    set problems {}
    if {$status != 1} {
        lappend problems "the call raised no error"
    } elseif {![regexp -- $expected $message]} {
        lappend problems "message '$message' does not match '$expected'"
    }
    set left [entries $folder]
    if {[llength $left]} {
        lappend problems "folder holds $left"
    }
    if {[llength $problems]} {
        return [join $problems "; "]
    }
    return ok
}

# Setting

test pattern-0.1 {the package loads without Magic} -body {
    list [package present glomatch] [info commands ::magic::tech]
} -result {0.1 {}}

# Spread

test pattern-1.1 {spread {1 2} puts the single item between the pair} -body {
    glomatch::mirror::spread {1 2}
} -result {1 0 1}

test pattern-1.2 {spread {2 3} alternates the devices} -body {
    glomatch::mirror::spread {2 3}
} -result {1 0 1 0 1}

test pattern-1.3 {spread skips a device with no items} -body {
    glomatch::mirror::spread {0 3}
} -result {1 1 1}

test pattern-1.4 {spread {3 5 2} places each device its count of times} -body {
    pattern::counts [glomatch::mirror::spread {3 5 2}] 3
} -result {3 5 2}

test pattern-1.5 {spread of no counts is an empty row} -body {
    glomatch::mirror::spread {}
} -result {}

# Pattern

test pattern-2.1 {1:4 puts the reference between two pairs} -body {
    glomatch::mirror::pattern {1 4}
} -result {1 1 0 1 1}

test pattern-2.2 {1:8 puts the reference at the centre} -body {
    set row [glomatch::mirror::pattern {1 8}]
    list [llength $row] [lsearch -all -exact $row 0]
} -result {9 4}

test pattern-2.3 {1:1 places both devices once} -body {
    pattern::counts [glomatch::mirror::pattern {1 1}] 2
} -result {1 1}

test pattern-2.4 {1:1 holds no other device} -body {
    lsort [glomatch::mirror::pattern {1 1}]
} -result {0 1}

# Common centroid

foreach {number ratio} {
    1 {1 4}
    2 {2 2}
    3 {1 2 4}
    4 {3 4}
    5 {2 6}
    6 {1 8}
} {
    test pattern-3.$number "[join $ratio :] shares one centroid and keeps its counts" -body {
        pattern::judge $ratio [glomatch::mirror::pattern $ratio]
    } -result ok
}

# Both orders

foreach {number ratio} {
    1 {4 1}
    2 {6 2}
    3 {4 3}
    4 {4 2 1}
} {
    test pattern-4.$number "[join $ratio :] in reverse order shares one centroid and keeps its counts" -body {
        pattern::judge $ratio [glomatch::mirror::pattern $ratio]
    } -result ok
}

# Outside Magic

test pattern-5.1 {the generator outside Magic names the missing technology} -body {
    pattern::outside_magic no_magic {-type nmos -w 0.6 -l 0.13 -fingers 1 -ratio {1 4}} \
        {^glomatch: kit ihp-sg13g2 needs Magic with the ihp-sg13g2 technology loaded$}
} -result ok

test pattern-5.2 {the generator outside Magic still rejects kit nokit} -body {
    pattern::outside_magic no_magic_nokit {-type nmos -w 0.6 -l 0.13 -fingers 1 -ratio {1 4} -kit nokit} \
        {kit nokit is not supported, the only kit is ihp-sg13g2}
} -result ok

# Print the summary and set the exit status
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
