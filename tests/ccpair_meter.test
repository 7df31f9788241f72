# Pair offset bench meter test

# Run the bench's own control block on a known pair, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable bench  [file join $root benches ccpair.sp]
    variable rundir [file join $root build tests ccpair_meter]
    variable gain   1e-4
    variable tol    1e-3
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Take a deck's control block verbatim
# Take a deck's lines outside the control block
proc meter::netlist_lines {path} {
    set out {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {set inside 1}
        if {!$inside} {lappend out $line}
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {set inside 0}
    }
    return $out
}

# Write a deck into the run folder
proc meter::write_deck {name text} {
    variable rundir
    set path [file join $rundir $name.sp]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# Build a known pair around the control block
# Planted offset p is in volts. Each side draws gain times its gate drive, so I(DA) = I(DB) at V(GA) - V(GB) = p.
# Options: -swap 1 puts Vsense_a on DB and Vsense_b on DA, -half 1.0 doubles the drive on each side.
proc meter::known_deck {name p control args} {
    variable gain
    set options [dict merge {-swap 0 -half 0.5} $args]
    set half [dict get $options -half]
    if {[dict get $options -swap]} {
        set sense [list "Vsense_a VDD DB 0" "Vsense_b VDD DA 0"]
    } else {
        set sense [list "Vsense_a VDD DA 0" "Vsense_b VDD DB 0"]
    }
    set text [join [list \
        "ccpair meter test $name: planted offset $p V" \
        "Vdd VDD 0 1.2" \
        {*}$sense \
        "Vcm CM 0 0.6" \
        "Vdiff DIFF 0 0" \
        "Ega GA CM DIFF 0 $half" \
        "Egb GB CM DIFF 0 -$half" \
        "Ba DA 0 I = $gain*(v(GA) - ($p) - v(CM))" \
        "Bb DB 0 I = $gain*(v(GB) - v(CM))" \
        "" \
        $control \
        "" \
        ".end"] \n]
    return [write_deck $name $text]
}

# Build a pair whose current difference crosses zero twice
# Make I(DA) - I(DB) = gain*(vin - low)*(vin - high)/1 V, falling at low and rising at high.
proc meter::two_crossing_deck {name low high control} {
    variable gain
    set text [join [list \
        "ccpair meter test $name: crossings at $low V and $high V" \
        "Vdd VDD 0 1.2" \
        "Vsense_a VDD DA 0" \
        "Vsense_b VDD DB 0" \
        "Vcm CM 0 0.6" \
        "Vdiff DIFF 0 0" \
        "Ega GA CM DIFF 0 0.5" \
        "Egb GB CM DIFF 0 -0.5" \
        "Ba DA 0 I = $gain*(v(GA) - v(GB) - ($low))*(v(GA) - v(GB) - ($high))" \
        "Bb DB 0 I = 0" \
        "" \
        $control \
        "" \
        ".end"] \n]
    return [write_deck $name $text]
}

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known pair, both figures in mV
proc meter::measure {name p args} {
    variable bench
    set control [extract_control $bench]
    set out [run_ngspice [known_deck $name $p $control {*}$args]]
    return [list [figure $out offset_mv] [figure $out offset_abs_mv]]
}

# Describe a failing run: exit status, error line, figures printed, the bench's own refusal
# A loud failure that the bench itself refuses reads {1 1 {} 1}.
proc meter::failure {deck} {
    lassign [attempt $deck] status out
    set printed {}
    foreach name {offset_mv offset_abs_mv} {
        if {[regexp -line "^\\s*$name\\s*=" $out]} {lappend printed $name}
    }
    set refused [regexp -line {^Error: no single rising crossing\M} $out]
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed $refused
}

# Compare within 1 uV, in mV
proc meter::near {got want} {
    variable tol
    expr {abs($got - $want) <= $tol}
}

# Check both figures against the hand values
proc meter::check {got want} {
    lassign $got offset magnitude
    if {[near $offset $want] && [near $magnitude [expr {abs($want)}]]} {
        return ok
    }
    return "got offset_mv $offset offset_abs_mv $magnitude, want $want"
}

# Tool and wiring

test meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test meter-0.2 {bench wires the pair, tail, sense sources and gate drive} -body {
    set found {}
    foreach line [meter::netlist_lines $meter::bench] {
        set line [string trim $line]
        if {[regexp -nocase {^Vdd\s+VDD\s+0\s+\{vdd\}$} $line]} {lappend found vdd}
        if {[regexp -nocase {^Xdut\s+DA\s+DB\s+GA\s+GB\s+S\s+0\s+ccpair_n8$} $line]} {lappend found dut}
        if {[regexp -nocase {^Itail\s+S\s+0\s+20u$} $line]} {lappend found tail}
        if {[regexp -nocase {^Vsense_a\s+VDD\s+DA\s+0$} $line]} {lappend found sense_a}
        if {[regexp -nocase {^Vsense_b\s+VDD\s+DB\s+0$} $line]} {lappend found sense_b}
        if {[regexp -nocase {^Vcm\s+CM\s+0\s+\{vdd/2\}$} $line]} {lappend found cm}
        if {[regexp -nocase {^Vdiff\s+DIFF\s+0\s+0$} $line]} {lappend found diff}
        if {[regexp -nocase {^Ega\s+GA\s+CM\s+DIFF\s+0\s+0\.5$} $line]} {lappend found drive_a}
        if {[regexp -nocase {^Egb\s+GB\s+CM\s+DIFF\s+0\s+-0\.5$} $line]} {lappend found drive_b}
    }
    lsort $found
} -result {cm diff drive_a drive_b dut sense_a sense_b tail vdd}

# Skip comment lines and quoted text, which name I(DA) and I(DB) in words
test meter-0.3 {control block reads only the two sense sources} -body {
    set code {}
    foreach line [split [meter::extract_control $meter::bench] \n] {
        if {[regexp {^\s*\*} $line]} continue
        lappend code [regsub -all {"[^"]*"} $line {}]
    }
    lsort -unique [lmap {- s} [regexp -all -inline -nocase {i\(\s*(\w+)\s*\)} [join $code \n]] {
        string tolower $s
    }]
} -result {vsense_a vsense_b}

test meter-0.4 {control block sweeps Vdiff alone, -30 mV to 30 mV in 0.1 mV steps} -body {
    set control [meter::extract_control $meter::bench]
    regexp -all -inline -nocase -line {^\s*dc\s+.*$} $control
} -result {{dc vdiff -30m 30m 0.1m}}

# Planted offsets

# Expect +3 mV and 3 mV
test meter-1.1 {planted +3 mV reads back within 1 uV} -body {
    meter::check [meter::measure plus_3m 3e-3] 3.0
} -result ok

# Expect -7 mV and 7 mV
test meter-1.2 {planted -7 mV reads back within 1 uV} -body {
    meter::check [meter::measure minus_7m -7e-3] -7.0
} -result ok

# Expect mid-step values, read by interpolation between two sweep points
test meter-1.3 {planted +29.95 mV, just inside the top of the sweep, reads back} -body {
    meter::check [meter::measure plus_29m95 29.95e-3] 29.95
} -result ok

test meter-1.4 {planted -29.95 mV, just inside the bottom of the sweep, reads back} -body {
    meter::check [meter::measure minus_29m95 -29.95e-3] -29.95
} -result ok

# Outside the sweep

test meter-2.1 {planted +30.05 mV, just above the sweep, fails with no figure} -body {
    set control [meter::extract_control $meter::bench]
    meter::failure [meter::known_deck plus_30m05 30.05e-3 $control]
} -result {1 1 {} 1}

test meter-2.2 {planted -30.05 mV, just below the sweep, fails with no figure} -body {
    set control [meter::extract_control $meter::bench]
    meter::failure [meter::known_deck minus_30m05 -30.05e-3 $control]
} -result {1 1 {} 1}

test meter-2.3 {outside the sweep raises an error in the measurement} -body {
    meter::measure plus_30m05_measured 30.05e-3
} -returnCodes error -match glob -result {ngspice failed on *}

# Wiring faults

# Expect a falling crossing, refused, where a sign-blind search would read p
test meter-3.1 {swapped sense sources with +3 mV fail with no figure} -body {
    set control [meter::extract_control $meter::bench]
    meter::failure [meter::known_deck swapped_plus_3m 3e-3 $control -swap 1]
} -result {1 1 {} 1}

test meter-3.2 {swapped sense sources with -7 mV fail with no figure} -body {
    set control [meter::extract_control $meter::bench]
    meter::failure [meter::known_deck swapped_minus_7m -7e-3 $control -swap 1]
} -result {1 1 {} 1}

# Expect p/2, since V(GA) - V(GB) is twice Vdiff
test meter-3.3 {doubled drive with +3 mV reads +1.5 mV, not +3 mV} -body {
    set got [meter::measure doubled_plus_3m 3e-3 -half 1.0]
    list [meter::check $got 1.5] [meter::near [lindex $got 0] 3.0]
} -result {ok 0}

test meter-3.4 {doubled drive with -7 mV reads -3.5 mV, not -7 mV} -body {
    set got [meter::measure doubled_minus_7m -7e-3 -half 1.0]
    list [meter::check $got -3.5] [meter::near [lindex $got 0] -7.0]
} -result {ok 0}

# Expect a falling crossing at -10 mV and a rising one at +5 mV, refused
test meter-3.5 {a current difference crossing zero twice fails with no figure} -body {
    set control [meter::extract_control $meter::bench]
    meter::failure [meter::two_crossing_deck two_crossings -10e-3 5e-3 $control]
} -result {1 1 {} 1}

# Failing inputs

test meter-4.1 {missing bench file raises an error} -body {
    meter::extract_control [file join $meter::rundir no_such_bench.sp]
} -returnCodes error -match glob -result {bench not found: *}

test meter-4.2 {bench with no .control block raises an error} -body {
    set deck [meter::write_deck no_control [join {
        "garbled bench without a control block"
        "R1 a 0 1k"
        ".op"
        ".end"} \n]]
    meter::extract_control $deck
} -returnCodes error -match glob -result {no .control block in *}

test meter-4.3 {bench with an unterminated .control block raises an error} -body {
    set deck [meter::write_deck no_endc [join {
        "garbled bench, .control never closed"
        "R1 a 0 1k"
        ".control"
        "dc vdiff -30m 30m 0.1m"
        ".end"} \n]]
    meter::extract_control $deck
} -returnCodes error -match glob -result {unterminated .control block in *}

# Misspell the swept source, so the sweep never runs
test meter-4.4 {control block with a garbled sweep line fails with no figure} -body {
    set control [meter::extract_control $meter::bench]
    set garbled [regsub -nocase -line {^\s*dc\s+vdiff\M} $control {dc vdif}]
    if {$garbled eq $control} {error "no sweep line to garble"}
    meter::failure [meter::known_deck garbled_sweep 3e-3 $garbled]
} -result {1 1 {} 1}

# Cut the block before its figures are printed
test meter-4.5 {control block cut short fails its measurement} -body {
    set control [meter::extract_control $meter::bench]
    set cut [string first "let offset_mv" $control]
    if {$cut < 0} {error "no offset_mv line to cut at"}
    set truncated "[string range $control 0 [expr {$cut - 1}]]\n.endc"
    meter::figure [meter::run_ngspice [meter::known_deck truncated 3e-3 $truncated]] offset_mv
} -returnCodes error -result {no 'offset_mv =' line in ngspice output}

test meter-4.6 {a figure that is not a number raises an error} -body {
    meter::figure "offset_mv = nan" offset_mv
} -returnCodes error -result {'offset_mv =' is not a number: nan}

test meter-4.7 {an infinite figure raises an error} -body {
    meter::figure "offset_mv = inf" offset_mv
} -returnCodes error -result {'offset_mv =' is not a number: inf}

test meter-4.8 {a hex figure raises an error} -body {
    meter::figure "offset_mv = 0x10" offset_mv
} -returnCodes error -result {'offset_mv =' is not a number: 0x10}

test meter-4.9 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
