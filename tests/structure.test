# Layout structure check test

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure -verbose {start pass body error}

# Locate the project, the tool and the run folder
namespace eval check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools structure]
    variable cases [file join $root tests cases]
    variable built [file join $root build mag]
    variable rundir [file join $root build tests structure]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable drawn [dict create]
}

# Load the tool's procedures for the small cases
# Source it without running it, since it runs only when called as a program.
source $check::tool

# Start from an empty run folder
file delete -force $check::rundir
file mkdir $check::rundir

# Change the environment, returning the old values
# Unset single entries only, since unsetting the whole env array cuts it off from child processes.
proc check::set_environment {changes} {
    set old {}
    dict for {name value} $changes {
        if {[info exists ::env($name)]} {
            lappend old $name [list 1 $::env($name)]
        } else {
            lappend old $name [list 0 {}]
        }
        set ::env($name) $value
    }
    return $old
}

# Put back the environment that set_environment changed
proc check::restore_environment {old} {
    dict for {name entry} $old {
        lassign $entry existed value
        if {$existed} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# Run the tool and return its exit status and output
proc check::run {arguments {environment {}}} {
    variable tool
    variable root
    set old [set_environment $environment]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] $tool {*}$arguments < /dev/null 2>@1} output options]
    } finally {
        cd $here
        restore_environment $old
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "structure did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        set status [lindex $code 2]
    }
    puts "  structure [join $arguments] -> exit $status"
    foreach line [split $output \n] {
        puts "    $line"
    }
    return [list $status $output]
}

# Find a cell that make all has built
proc check::built_cell {cell} {
    variable built
    set path [file join $built $cell.mag]
    if {![file exists $path]} {
        return -code error "$path is missing, run make all first"
    }
    return $path
}

# Draw a cell with patched generators in its own run folder
# Returns the path of the drawn cell file, drawing each case only once.
proc check::draw {case cell patches {environment {}}} {
    variable root
    variable cases
    variable rundir
    variable magicrc
    variable drawn
    if {[dict exists $drawn $case]} {
        return [dict get $drawn $case]
    }

    # Copy the generators and apply the patches
    set folder [file join $rundir $case]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib layout tools} {
        file copy [file join $root $part] [file join $folder $part]
    }
    foreach patch $patches {
        puts "  $case: applying $patch"
        exec patch -p1 --batch --forward -d $folder -i [file join $cases $patch] < /dev/null 2>@1
    }

    # Draw the cell with Magic
    set old [set_environment [dict merge [list GLOMATCH_CELL $cell GLOMATCH_MAG [file join $folder mag] \
        GLOMATCH_GDS [file join $folder gds] GLOMATCH_SPICE [file join $folder spice]] $environment]]
    set log [file join $folder draw.log]
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $magicrc tools/magic_cell.tcl < /dev/null > $log 2>@1}
    } finally {
        cd $here
        restore_environment $old
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set path [file join $folder mag $cell.mag]
    if {![string match "*magic_cell: wrote $cell.mag*" $text] || ![file exists $path]} {
        return -code error "drawing $case failed: [join [lrange [split [string trim $text] \n] end-5 end] { | }]"
    }
    puts "  $case: drew $path"
    dict set drawn $case $path
    return $path
}

# Write a copy of a built cell with one pattern replaced
proc check::altered {cell name pattern replacement} {
    variable rundir
    set handle [open [built_cell $cell] r]
    set text [read $handle]
    close $handle
    set path [file join $rundir altered $name.mag]
    file mkdir [file dirname $path]
    set handle [open $path w]
    if {![regsub -line -- $pattern $text $replacement text]} {
        close $handle
        return -code error "$cell.mag holds no match of '$pattern'"
    }
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Make a test's result from status and the expected output
# Returns ok or the status and output that were found.
proc check::verdict {result status pattern} {
    lassign $result found output
    if {$found == $status && [regexp -line -- $pattern $output]} {
        return ok
    }
    return [list $found $output]
}

# Check every cell that the table lists
set entries [structure::read_table [file join $check::root layout structure.list]]
set number 0
foreach entry $entries {
    lassign $entry cell rows ring region
    incr number
    test structure-1.$number "$cell passes its table entry ($rows rows, $ring ring around $region)" -body {
        set result [check::run [list -rows $rows -ring $ring -region $region [check::built_cell $cell]]]
        check::verdict $result 0 "^structure: $cell passed: "
    } -result ok
}

test structure-1.0 {the table form passes every listed cell} -body {
    set result [check::run {-table layout/structure.list -dir build/mag}]
    check::verdict $result 0 "^structure: [llength $entries] cells, [llength $entries] passed, 0 failed, 0 with errors$"
} -result ok

# Check guard rings
test structure-2.1 {mirror_p4 without its ring fails as missing} -body {
    set path [check::draw ring_removed mirror_p4 structure_ring_removed.patch]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 1 \
        {^structure: mirror_p4: guard ring is missing around pmos$}
} -result ok

test structure-2.2 {a ring with a 0.3 um gap fails as open} -body {
    set path [check::draw ring_gap_60 mirror_p4 structure_ring_gap.patch {STRUCTURE_RING_GAP 60}]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 1 \
        {^structure: mirror_p4: guard ring is open around pmos$}
} -result ok

test structure-2.3 {a ring with a gap of one 0.005 um step fails as open} -body {
    set path [check::draw ring_gap_1 mirror_p4 structure_ring_gap.patch {STRUCTURE_RING_GAP 1}]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 1 \
        {^structure: mirror_p4: guard ring is open around pmos$}
} -result ok

test structure-2.4 {the same patched ring with no gap passes} -body {
    set path [check::draw ring_gap_0 mirror_p4 structure_ring_gap.patch {STRUCTURE_RING_GAP 0}]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 0 \
        {^structure: mirror_p4 passed: 1 row, dummies at both ends; nwell ring closed around pmos$}
} -result ok

test structure-2.5 {a ring whose sides meet only at a corner fails as open} -body {
    set path [check::draw ring_corner mirror_p4 structure_ring_corner.patch]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 1 \
        {^structure: mirror_p4: guard ring is open around pmos$}
} -result ok

test structure-2.6 {a closed ring without top contacts fails and names the side} -body {
    set path [check::draw ring_top_contacts mirror_p4 structure_ring_top_contacts.patch]
    set result [check::run [list -ring nwell -region pmos $path]]
    list [check::verdict $result 1 {^structure: mirror_p4: guard ring has no contacts on its top side$}] \
        [regexp {(left|right|bottom) side} [lindex $result 1]]
} -result {ok 0}

test structure-2.7 {a substrate ring around an NMOS mirror passes} -body {
    set path [check::draw ring_pwell mirror_nmin structure_ring_pwell.patch]
    check::verdict [check::run [list -ring pwell -region nmos $path]] 0 \
        {^structure: mirror_nmin passed: 1 row, dummies at both ends; pwell ring closed around nmos$}
} -result ok

test structure-2.8 {a substrate ring does not count as an n-well ring} -body {
    set path [check::draw ring_pwell mirror_nmin structure_ring_pwell.patch]
    check::verdict [check::run [list -rows none -ring nwell -region nmos $path]] 1 \
        {^structure: mirror_nmin: guard ring is missing around nmos$}
} -result ok

test structure-2.9 {a ring around NMOS in a PMOS-only cell cannot be checked} -body {
    check::verdict [check::run [list -ring nwell -region nmos [check::built_cell mirror_p4]]] 2 \
        {^structure: error: mirror_p4: no device region to check}
} -result ok

# Check dummies
test structure-3.1 {a row without its left dummy fails and names the left side} -body {
    set path [check::draw dummy_left mirror_p4 structure_dummy_left.patch]
    set result [check::run [list $path]]
    list [check::verdict $result 1 {^structure: mirror_p4: row 1: left dummy is missing}] \
        [string match *right* [lindex $result 1]]
} -result {ok 0}

test structure-3.2 {a row without its right dummy fails and names the right side} -body {
    set path [check::draw dummy_right mirror_p4 structure_dummy_right.patch]
    set result [check::run [list $path]]
    list [check::verdict $result 1 {^structure: mirror_p4: row 1: right dummy is missing}] \
        [string match *left* [lindex $result 1]]
} -result {ok 0}

test structure-3.3 {a left dummy whose gate is on IN fails as missing} -body {
    set path [check::draw dummy_untied mirror_p4 structure_dummy_untied.patch]
    check::verdict [check::run [list $path]] 1 \
        {^structure: mirror_p4: row 1: left dummy is missing, the left end device is not tied \(its gate is on IN}
} -result ok

test structure-3.4 {a row turned to run along y passes as vertical} -body {
    set path [check::draw row_vertical mirror_nmin structure_row_vertical.patch]
    check::verdict [check::run [list -rows vertical $path]] 0 \
        {^structure: mirror_nmin passed: 1 row, dummies at both ends$}
} -result ok

test structure-3.5 {a vertical row without its former left dummy fails at the top} -body {
    set path [check::draw row_vertical_left mirror_nmin {structure_row_vertical.patch structure_dummy_left.patch}]
    set result [check::run [list -rows vertical $path]]
    list [check::verdict $result 1 {^structure: mirror_nmin: row 1: top dummy is missing}] \
        [string match *bottom* [lindex $result 1]]
} -result {ok 0}

test structure-3.6 {a vertical row without its former right dummy fails at the bottom} -body {
    set path [check::draw row_vertical_right mirror_nmin {structure_row_vertical.patch structure_dummy_right.patch}]
    set result [check::run [list -rows vertical $path]]
    list [check::verdict $result 1 {^structure: mirror_nmin: row 1: bottom dummy is missing}] \
        [string match *top* [lindex $result 1]]
} -result {ok 0}

test structure-3.7 {a vertical row checked as horizontal rows of one device cannot be checked} -body {
    set path [check::draw row_vertical mirror_nmin structure_row_vertical.patch]
    check::verdict [check::run [list -rows horizontal $path]] 2 \
        {^structure: error: mirror_nmin: row 1 has 1 device, fewer than the three}
} -result ok

# Reject inputs that cannot be checked
test structure-4.1 {a missing file is an error} -body {
    check::verdict [check::run [list [file join $check::rundir no_such_cell.mag]]] 2 \
        {^structure: error: no_such_cell: .* does not exist}
} -result ok

test structure-4.2 {a garbled rectangle line is an error} -body {
    check::verdict [check::run [list -rows none -ring nwell [file join $check::cases structure_garbled.mag]]] 2 \
        {^structure: error: structure_garbled: .*unreadable line 'rect -100 -86 -86 O'}
} -result ok

test structure-4.3 {a layout of another technology is an error} -body {
    set path [check::altered mirror_p4 mirror_p4_nokit {^tech ihp-sg13g2$} {tech nokit}]
    check::verdict [check::run [list -ring nwell -region pmos $path]] 2 \
        {^structure: error: mirror_p4_nokit: .* is a layout of technology nokit, not ihp-sg13g2$}
} -result ok

test structure-4.4 {a cell with no device is an error for the rows check} -body {
    set path [check::draw no_device mirror_nmin structure_no_device.patch]
    check::verdict [check::run [list -rows horizontal $path]] 2 \
        {^structure: error: mirror_nmin: no device region to check}
} -result ok

test structure-4.5 {a cell with no device is an error for the ring check} -body {
    set path [check::draw no_device mirror_nmin structure_no_device.patch]
    check::verdict [check::run [list -rows none -ring pwell -region devices $path]] 2 \
        {^structure: error: mirror_nmin: no device region to check}
} -result ok

test structure-4.6 {Magic missing from PATH is an error} -body {
    set empty [file join $check::rundir empty_path]
    file mkdir $empty
    check::verdict [check::run [list [check::built_cell mirror_p4]] [list PATH $empty]] 2 \
        {^structure: error: mirror_p4: magic is not on PATH$}
} -result ok

test structure-4.7 {a cell file cut short is an error} -body {
    set path [check::altered mirror_p4 mirror_p4_short {^<< end >>$} {}]
    check::verdict [check::run [list -rows none -ring nwell -region pmos $path]] 2 \
        {^structure: error: mirror_p4_short: .* is cut short}
} -result ok

test structure-4.8 {a file that is not a Magic layout is an error} -body {
    check::verdict [check::run [list -rows none -ring nwell layout/structure.list]] 2 \
        {^structure: error: structure: .* is not a Magic layout}
} -result ok

test structure-4.9 {an unknown option and an unknown value are errors} -body {
    set path [check::built_cell mirror_p4]
    list [check::verdict [check::run [list -rings nwell $path]] 2 {^structure: error: unknown option}] \
        [check::verdict [check::run [list -rows diagonal $path]] 2 {^structure: error: -rows 'diagonal' is not one of}]
} -result {ok ok}

test structure-4.10 {asking for neither rows nor ring is an error} -body {
    check::verdict [check::run [list -rows none -ring none [check::built_cell mirror_p4]]] 2 \
        {^structure: error: mirror_p4: nothing to check}
} -result ok

test structure-4.11 {a table line that cannot be read is an error} -body {
    check::verdict [check::run [list -table [file join $check::cases structure_bad.list] -dir build/mag]] 2 \
        {^structure: error: .*structure_bad.list line 3 cannot be read}
} -result ok

# Check tables with failures and errors
test structure-4.12 {a table fails when one cell fails and still reports the others} -body {
    set folder [file join $check::rundir table_failing]
    file mkdir $folder
    file copy -force [check::draw ring_removed mirror_p4 structure_ring_removed.patch] $folder
    file copy -force [check::built_cell mirror_nmin] $folder
    set table [file join $folder structure.list]
    set handle [open $table w]
    puts $handle "mirror_p4 horizontal nwell pmos\nmirror_nmin horizontal none nmos"
    close $handle
    set result [check::run [list -table $table -dir $folder]]
    list [check::verdict $result 1 {^structure: mirror_p4: guard ring is missing around pmos$}] \
        [check::verdict $result 1 {^structure: mirror_nmin passed: }] \
        [check::verdict $result 1 {^structure: 2 cells, 1 passed, 1 failed, 0 with errors$}]
} -result {ok ok ok}

test structure-4.13 {a table cell with no file in the folder is an error} -body {
    set folder [file join $check::rundir table_missing]
    file mkdir $folder
    set table [file join $folder structure.list]
    set handle [open $table w]
    puts $handle "mirror_p4 horizontal nwell pmos"
    close $handle
    check::verdict [check::run [list -table $table -dir $folder]] 2 \
        {^structure: 1 cell, 0 passed, 0 failed, 1 with errors$}
} -result ok

# Check rectangle pieces and closure
test structure-5.1 {rectangles join on an edge or an overlap but not on a corner} -body {
    set corner {{0 0 10 10} {10 10 20 20}}
    set edge {{0 0 10 10} {10 5 20 20}}
    set overlap {{0 0 10 10} {5 5 20 20}}
    list [llength [structure::pieces $corner]] [llength [structure::pieces [lreverse $corner]]] \
        [llength [structure::pieces $edge]] [llength [structure::pieces [lreverse $edge]]] \
        [llength [structure::pieces $overlap]] [llength [structure::pieces [lreverse $overlap]]]
} -result {2 2 1 1 1 1}

test structure-5.2 {a ring of four sides closes, and one step of gap or a corner joint opens it} -body {
    set region {40 40 60 60}
    set closed {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
    set gap {{0 0 100 10} {0 90 50 100} {51 90 100 100} {0 10 10 90} {90 10 100 90}}
    set corner {{0 0 100 10} {10 90 100 100} {0 10 10 90} {90 10 100 90}}
    list [structure::closes $closed $region] [structure::closes $gap $region] [structure::closes $corner $region]
} -result {1 0 0}

test structure-5.3 {contacts count for a side only beside the region, not in a corner} -body {
    set region {40 40 60 60}
    list [structure::contact_sides {{2 2 8 8} {92 92 98 98}} $region] \
        [structure::contact_sides {{2 20 8 80} {92 20 98 80} {20 2 80 8} {20 92 80 98}} $region]
} -result {{left right bottom top} {}}

# Make a transistor record for the row cases
proc check::device {x y gate terms} {
    return [dict create model sg13_lv_nmos x $x y $y gate $gate terms $terms]
}

test structure-5.4 {a row of three with dummies at both ends passes in either input order} -body {
    set row [list [check::device 0 0 VSS {VSS VSS}] [check::device 100 0 IN {OUT VSS}] [check::device 200 0 VSS {VSS VSS}]]
    list [structure::check_rows $row horizontal] [structure::check_rows [lreverse $row] horizontal]
} -result {{1 {}} {1 {}}}

test structure-5.5 {a row of two devices is an error} -body {
    structure::check_rows [list [check::device 0 0 VSS {VSS VSS}] [check::device 100 0 VSS {VSS VSS}]] horizontal
} -returnCodes error -match glob -result {row 1 has 2 devices, fewer than the three*}

test structure-5.6 {the end without a dummy is named in either input order} -body {
    set row [list [check::device 0 0 IN {IN VSS}] [check::device 100 0 IN {OUT VSS}] [check::device 200 0 VSS {VSS VSS}]]
    set first [lindex [structure::check_rows $row horizontal] 1]
    set second [lindex [structure::check_rows [lreverse $row] horizontal] 1]
    list [regexp {^row 1: left dummy is missing} [lindex $first 0]] [regexp {^row 1: left dummy is missing} [lindex $second 0]] \
        [llength $first] [llength $second]
} -result {1 1 1 1}

test structure-5.7 {rows are numbered from the bottom} -body {
    set rows [list [check::device 0 50 VSS {VSS VSS}] [check::device 100 50 IN {OUT VSS}] [check::device 200 50 IN {IN VSS}] \
        [check::device 0 0 VSS {VSS VSS}] [check::device 100 0 IN {OUT VSS}] [check::device 200 0 VSS {VSS VSS}]]
    structure::check_rows $rows horizontal
} -result {2 {{row 2: right dummy is missing, the right end device is not tied (its gate is on IN and its terminals on IN, VSS)}}}

# Check extraction lines
test structure-5.8 {a transistor line gives its gate point and nets} -body {
    structure::parse_device {device msubckt sg13_lv_pmos 68 -219 69 -218 l=200 w=400 "VDD" "IN" 400 0 "OUT" 400 15200,476 "VDD" 400 27200,936}
} -result {model sg13_lv_pmos x 68 y -219 gate IN terms {OUT VDD}}

test structure-5.9 {a transistor line without a terminal length is an error} -body {
    structure::parse_device {device msubckt sg13_lv_pmos 68 -219 69 -218 l=200 w=400 "VDD" "IN" 400 0 "OUT" 15200,476 "VDD" 400 27200,936}
} -returnCodes error -match glob -result {device line cannot be read*}

test structure-5.10 {gates that share an edge count as one transistor} -body {
    structure::gate_count {pmos {{0 0 10 10} {10 0 20 10}} nmos {{50 0 60 10}} pdiff {{20 0 30 10}}}
} -result 2

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
