# Mirror bench meter test

# Run the bench's own control block on known currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable bench  [file join $root benches mirror.sp]
    variable limits [file join $root signoff primitives.limits.toml]
    variable rundir [file join $root build tests mirror_meter]
    variable tol    1e-6
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Take a deck's control block verbatim
proc meter::extract_control {path} {
    if {![file isfile $path]} {
        error "bench not found: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase {^\s*\.control\s*$} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
                return [join $block \n]
            }
        }
    }
    if {$inside} {
        error "unterminated .control block in $path"
    }
    error "no .control block in $path"
}

# Take a deck's lines outside the control block
proc meter::netlist_lines {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    set inside 0
    foreach line [split $text \n] {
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

# Build a known circuit around the control block
# Push iin through Vsense_in and iout through Vsense_out, and wire Vsense_in backwards when asked.
proc meter::known_deck {name iin iout control {reverse_in 0}} {
    if {$reverse_in} {
        set sense "Vsense_in nsink IN 0"
    } else {
        set sense "Vsense_in IN nsink 0"
    }
    set text [join [list \
        "mirror meter test $name: Iin = $iin, Iout = $iout" \
        "Vdd VDD 0 1.2" \
        "Ia VDD IN DC $iin" \
        $sense \
        "Rsink nsink 0 1k" \
        "Ib VDD OUT DC $iout" \
        "Vsense_out OUT 0 0.6" \
        "" \
        $control \
        "" \
        ".end"] \n]
    return [write_deck $name $text]
}

# Run ngspice in the run folder
proc meter::run_ngspice {deck {program ngspice}} {
    variable rundir
    if {[auto_execok $program] eq ""} {
        error "$program not found on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $rundir
    try {
        set status [catch {exec $program -b $deck 2>@1} out opts]
    } finally {
        cd $here
    }
    set log [file rootname $deck].log
    set fh [open $log w]
    puts $fh $out
    close $fh
    if {$status} {
        error "$program failed on $deck (see $log): [dict get $opts -errorcode]"
    }
    if {[regexp -line {^\s*Error\M.*$} $out line]} {
        error "$program reported an error on $deck: $line"
    }
    return $out
}

# Read one printed figure
proc meter::figure {out name} {
    set re "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$"
    if {![regexp -line -- $re $out -> value]} {
        error "no '$name =' line in ngspice output"
    }
    # Accept finite decimals only, since Tcl reads nan, inf and hex as doubles
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "'$name =' is not a number: $value"
    }
    return $value
}

# Measure a known pair
proc meter::measure {name iin iout {reverse_in 0}} {
    variable bench
    set control [extract_control $bench]
    set out [run_ngspice [known_deck $name $iin $iout $control $reverse_in]]
    return [list [figure $out ratio] [figure $out ratio_error]]
}

# Compare within the relative tolerance
proc meter::near {got want} {
    variable tol
    expr {abs($got - $want) <= $tol * max(abs($want), 1e-9)}
}

# Check both figures against the hand values
proc meter::check {got want_ratio want_error} {
    lassign $got ratio err
    if {[near $ratio $want_ratio] && [near $err $want_error]} {
        return ok
    }
    return "got ratio $ratio ratio_error $err,\
            want $want_ratio and $want_error"
}

# Read a row's maximum from the locked limits
proc meter::row_max {figure} {
    variable limits
    set fh [open $limits r]
    set text [read $fh]
    close $fh
    set want "\"$figure\""
    # Split the file into tables
    foreach table [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match {spec]]*} $table]} continue
        if {[regexp -line {^\s*figure\s*=\s*(\S+)\s*$} $table -> fig] &&
                $fig eq $want &&
                [regexp -line {^\s*max\s*=\s*(\S+)\s*$} $table -> max]} {
            return $max
        }
    }
    error "no spec row with figure $figure and a max in $limits"
}

# Tool and wiring

test meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test meter-0.2 {bench wires the sense sources the control block names} -body {
    set lines [meter::netlist_lines $meter::bench]
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*Vsense_in\s+IN\s+nsink\s+0\s*$} $line]} {lappend found in}
        if {[regexp -nocase {^\s*Isink\s+nsink\s+0\s+10u\s*$} $line]} {lappend found sink}
        if {[regexp -nocase {^\s*Vsense_out\s+OUT\s+0\s+\{vdd/2\}\s*$} $line]} {lappend found out}
        if {[regexp -nocase {^\s*Xdut\s+IN\s+OUT\s+VDD\s+mirror_p4\s*$} $line]} {lappend found dut}
        if {[regexp -nocase {^\s*Vdd\s+VDD\s+0\s+\{vdd\}\s*$} $line]} {lappend found vdd}
    }
    lsort $found
} -result {dut in out sink vdd}

test meter-0.3 {control block reads only the two sense sources} -body {
    set control [meter::extract_control $meter::bench]
    lsort -unique [lmap {- s} [regexp -all -inline -nocase {i\(\s*(\w+)\s*\)} $control] {
        string tolower $s
    }]
} -result {vsense_in vsense_out}

# Known pairs

# Expect 37/40 = 0.925 and 0.075
test meter-1.1 {known pair 10u in, 37u out} -body {
    meter::check [meter::measure pair_10_37 10u 37u] 0.925 0.075
} -result ok

# Expect 10/148 = 0.0675676 and 0.932432
test meter-1.2 {known pair swapped: 37u in, 10u out} -body {
    meter::check [meter::measure pair_37_10 37u 10u] 0.06756756757 0.9324324324
} -result ok

# Expect -0.925 and 1.925 from a swapped sense
test meter-1.3 {reversed input sense gives a negative ratio} -body {
    meter::check [meter::measure reversed_in 10u 37u 1] -0.925 1.925
} -result ok

# Factor of the mirror ratio

# Expect 1 and 0 at exactly 1:4
test meter-2.1 {exact 1:4 reads ratio 1, ratio_error 0} -body {
    meter::check [meter::measure exact 10u 40u] 1.0 0.0
} -result ok

# Expect 2 at 1:8 and 0.5 at 1:2
test meter-2.2 {a factor of 2 is caught: 1:8 reads 2, not 1} -body {
    set got [meter::measure double 10u 80u]
    list [meter::check $got 2.0 1.0] [meter::near [lindex $got 0] 1.0]
} -result {ok 0}

test meter-2.3 {a factor of 2 is caught: 1:2 reads 0.5, not 1} -body {
    set got [meter::measure half 10u 20u]
    list [meter::check $got 0.5 0.5] [meter::near [lindex $got 0] 1.0]
} -result {ok 0}

# Limit of the ratio error row

test meter-3.0 {the row's limit is 0.02} -body {
    meter::row_max mirror.ratio_error
} -result 0.02

# Expect 40.804/40 = 1.0201, over
test meter-3.1 {ratio_error 0.0201 (high side) is over the limit} -body {
    set got [meter::measure over_high 10u 40.804u]
    list [meter::check $got 1.0201 0.0201] \
        [expr {[lindex $got 1] > [meter::row_max mirror.ratio_error]}]
} -result {ok 1}

# Expect 40.796/40 = 1.0199, under
test meter-3.2 {ratio_error 0.0199 (high side) is under the limit} -body {
    set got [meter::measure under_high 10u 40.796u]
    list [meter::check $got 1.0199 0.0199] \
        [expr {[lindex $got 1] > [meter::row_max mirror.ratio_error]}]
} -result {ok 0}

# Expect 39.196/40 = 0.9799, over
test meter-3.3 {ratio_error 0.0201 (low side) is over the limit} -body {
    set got [meter::measure over_low 10u 39.196u]
    list [meter::check $got 0.9799 0.0201] \
        [expr {[lindex $got 1] > [meter::row_max mirror.ratio_error]}]
} -result {ok 1}

# Expect 39.204/40 = 0.9801, under
test meter-3.4 {ratio_error 0.0199 (low side) is under the limit} -body {
    set got [meter::measure under_low 10u 39.204u]
    list [meter::check $got 0.9801 0.0199] \
        [expr {[lindex $got 1] > [meter::row_max mirror.ratio_error]}]
} -result {ok 0}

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
        "op"
        ".end"} \n]]
    meter::extract_control $deck
} -returnCodes error -match glob -result {unterminated .control block in *}

test meter-4.4 {ngspice output with no 'ratio =' line raises an error} -body {
    set deck [meter::write_deck no_ratio [join {
        "garbled deck printing no figures"
        "V1 a 0 1"
        "R1 a 0 1k"
        ".control"
        "op"
        "echo \"something = else\""
        ".endc"
        ".end"} \n]]
    meter::figure [meter::run_ngspice $deck] ratio
} -returnCodes error -result {no 'ratio =' line in ngspice output}

test meter-4.5 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_ratio.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

test meter-4.6 {a figure printed as nan, inf or hex raises an error} -body {
    set refused 0
    foreach value {nan inf -inf 0x10} {
        if {[catch {meter::figure "ratio = $value" ratio}]} {
            incr refused
        }
    }
    set refused
} -result 4

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
