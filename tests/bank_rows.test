# Bias bank MB placement test

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure -verbose {start pass body error}

# Locate the project, the built cells and the run folder
namespace eval rows {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable built [file join $root build mag]
    variable faults [file join $root tests faults]
    variable rundir [file join $root build tests bank_rows]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Block floorplan in um
    variable foot 9.49
    variable pitch 7.77
    variable words 9
    variable fingers 4

    # Width of the MB column's band at the right of the devices, in um
    variable band 3.0
}

# Reuse the project's cell file reader
source [file join $rows::root lib glomatch device.tcl]

# Start from an empty run folder
file delete -force $rows::rundir
file mkdir $rows::rundir

# Find MB gate fingers outside their word rows
# MB is the rightmost column of PMOS gates. Each word row must hold four whole fingers, and
# the only fingers outside the rows are the two end dummies, one below and one above.
proc rows::misplaced {path} {
    variable foot
    variable pitch
    variable words
    variable fingers
    variable band
    set grid 0.005
    set gates [glomatch::device::rects_of [glomatch::device::read_mag $path] pmos]
    if {[llength $gates] == 0} {
        error "$path draws no PMOS gate"
    }

    # Take the rightmost band of gates
    set right [lindex [glomatch::device::bbox $gates] 2]
    set column {}
    foreach gate $gates {
        lassign $gate x0 y0 x1 y1
        if {($x0 + $x1) / 2.0 > $right - $band / $grid} {
            lappend column [list [expr {$y0 * $grid}] [expr {$y1 * $grid}]]
        }
    }

    # Sort the fingers into rows
    set counts [lrepeat $words 0]
    set below 0
    set above 0
    set problems {}
    foreach finger $column {
        lassign $finger y0 y1
        set top [expr {$foot + $words * $pitch}]
        if {$y1 <= $foot + 1e-6} {
            incr below
            continue
        }
        if {$y0 >= $top - 1e-6} {
            incr above
            continue
        }
        set word [expr {int(floor(($y0 - $foot) / $pitch + 1e-9))}]
        set row_top [expr {$foot + ($word + 1) * $pitch}]
        if {$word < 0 || $y1 > $row_top + 1e-6} {
            lappend problems [format "finger at y %.3f to %.3f crosses a row edge" $y0 $y1]
            continue
        }
        lset counts $word [expr {[lindex $counts $word] + 1}]
    }

    # Judge each row and both ends
    for {set word 0} {$word < $words} {incr word} {
        if {[lindex $counts $word] != $fingers} {
            lappend problems "word $word holds [lindex $counts $word] MB fingers, not $fingers"
        }
    }
    if {$below != 1 || $above != 1} {
        lappend problems "$below fingers below the rows and $above above them, not one dummy at each end"
    }
    return $problems
}

# Write a copy of a cell file with one word's MB fingers moved down
proc rows::shifted {path copy word distance} {
    variable foot
    variable pitch
    variable band
    set grid 0.005
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$path is not on the half-lambda grid"
    }
    set gates {}
    set layer ""
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer eq "pmos" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend gates [list $x0 $y0 $x1 $y1]
        }
    }
    set right [lindex [glomatch::device::bbox $gates] 2]
    set low [expr {($foot + $word * $pitch) / $grid}]
    set high [expr {($foot + ($word + 1) * $pitch) / $grid}]
    set step [expr {int(round($distance / $grid))}]
    set result {}
    set layer ""
    set moved 0
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer eq "pmos" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]
                && ($x0 + $x1) / 2.0 > $right - $band / $grid && $y0 >= $low && $y1 <= $high} {
            set line "rect $x0 [expr {$y0 - $step}] $x1 [expr {$y1 - $step}]"
            incr moved
        }
        lappend result $line
    }
    if {$moved == 0} {
        error "no MB finger of word $word found in $path"
    }
    set handle [open $copy w]
    puts -nonewline $handle [join $result \n]
    close $handle
    return $copy
}

# Draw the active bank with one fault patch applied
proc rows::draw_patched {patch} {
    variable root
    variable faults
    variable rundir
    variable magicrc
    set folder [file join $rundir patched]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib layout tools} {
        file copy [file join $root $part] [file join $folder $part]
    }
    puts "  applying $patch"
    exec patch -p1 --batch --forward -d $folder -i [file join $faults $patch] < /dev/null 2>@1

    # Draw with Magic in the copy
    set saved [array get ::env GLOMATCH_*]
    array set ::env [list GLOMATCH_CELL bias_bank GLOMATCH_MAG [file join $folder mag] \
        GLOMATCH_GDS [file join $folder gds] GLOMATCH_SPICE [file join $folder spice]]
    set log [file join $folder draw.log]
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $magicrc tools/magic_cell.tcl < /dev/null > $log 2>@1}
    } finally {
        cd $here
        foreach name {GLOMATCH_CELL GLOMATCH_MAG GLOMATCH_GDS GLOMATCH_SPICE} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    set path [file join $folder mag bias_bank.mag]
    if {![file exists $path]} {
        error "the patched bank was not drawn, see $log"
    }
    puts "  drew $path"
    return $path
}

# Built banks

foreach cell {bias_bank bias_bank_cr} {
    test rows-1.$cell "$cell holds four MB fingers in each word row and one dummy at each end" -body {
        set path [file join $rows::built $cell.mag]
        if {![file exists $path]} {
            error "$path is missing, run make all first"
        }
        rows::misplaced $path
    } -result {}
}

# Planted moves

test rows-2.1 {word 3's fingers moved down 3.9 um are reported} -body {
    set copy [rows::shifted [file join $rows::built bias_bank.mag] [file join $rows::rundir word3.mag] 3 3.9]
    rows::misplaced $copy
} -result {{word 2 holds 8 MB fingers, not 4} {word 3 holds 0 MB fingers, not 4}}

test rows-2.2 {word 5's fingers moved down 0.2 um stay inside their row} -body {
    set copy [rows::shifted [file join $rows::built bias_bank.mag] [file join $rows::rundir word5.mag] 5 0.2]
    rows::misplaced $copy
} -result {}

test rows-2.3 {word 0's fingers moved down 0.4 um, past the foot's edge, are reported} -body {
    set copy [rows::shifted [file join $rows::built bias_bank.mag] [file join $rows::rundir word0.mag] 0 0.4]
    rows::misplaced $copy
} -result {{finger at y 9.430 to 9.930 crosses a row edge} {word 0 holds 3 MB fingers, not 4}}

# Fault patch

test rows-3.1 {the bank_spacing_cut patch moves word 3's device and is reported} -body {
    set path [rows::draw_patched bank_spacing_cut.patch]
    set problems [rows::misplaced $path]
    puts "  found: $problems"
    expr {[llength $problems] > 0 && [lsearch -glob $problems "word 3 holds *"] >= 0}
} -result 1

# Bad inputs

test rows-4.1 {a missing cell file stops the check} -body {
    rows::misplaced [file join $rows::rundir absent.mag]
} -returnCodes error -match glob -result {*absent.mag*}

test rows-4.2 {a cell file with no PMOS gate stops the check} -body {
    set path [file join $rows::rundir empty.mag]
    set handle [open $path w]
    puts $handle "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>"
    close $handle
    rows::misplaced $path
} -returnCodes error -result "$rows::rundir/empty.mag draws no PMOS gate"

test rows-4.3 {a garbled rectangle line stops the check} -body {
    set path [file join $rows::rundir garbled.mag]
    set handle [open $path w]
    puts $handle "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< pmos >>\nrect 0 0 ten 10\n<< end >>"
    close $handle
    rows::misplaced $path
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
