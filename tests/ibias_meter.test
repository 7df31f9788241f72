# Bias spread bench meter test

# Run the bias spread bench's own control block on known currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches ibias.control]
    variable bench   [file join $root benches ibias_af.sp]
    variable rundir  [file join $root build tests ibias_meter]
    variable supply  1.2
    variable figures {spread mean_ua}
    variable tol     1e-6
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Take a deck's control block verbatim
# Write a file into the run folder
# Write a copy of the control file cut before a line and return its path
# Known currents

# Format a PWL source from time (ps) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Default known circuit
# EN rises 200-210 ps, so the block averages from 1405 ps to 1705 ps. Each word's source feeds an
# ideal sink that holds 40 uA until 1.30 ns, its own current from 1.35 ns to 1.75 ns and 10 uA
# after 1.76 ns, so a meter with the wrong window reads equal currents. An after_scale instead
# sets the current after 1.76 ns to that multiple of the word's own. Word 8 sinks 100 uA,
# which must not count.
proc meter::defaults {} {
    dict create \
        en {0 0 200 0 210 1.2} \
        currents {20e-6 22e-6 19e-6 25e-6 21e-6 18e-6 23e-6 20e-6} \
        outside {40e-6 10e-6} \
        after_scale {} \
        times {1300 1350 1750 1760} \
        mloff {0 0} \
        srcoff {0 0} \
        word_current 21e-6 \
        rename {} \
        extra {} \
        include {}
}

# Build a bias spread deck from the parts around the control block
proc meter::ibias_deck {name parts} {
    variable supply
    variable control
    set v $supply
    set lines [list "ibias meter test $name" ""]

    # Add the supply, the enable and the shut-off lines
    lappend lines "Vdd VDD 0 $v"
    lappend lines [pwl_source Ven EN [dict get $parts en]]
    lappend lines [pwl_source Vmloff MLOFF [dict get $parts mloff]]
    lappend lines [pwl_source Vsrcoff SRCOFF [dict get $parts srcoff]]

    # Sink each word's current from its own source
    lassign [dict get $parts outside] before after
    lassign [dict get $parts times] settle start stop end
    set scale [dict get $parts after_scale]
    set word 0
    foreach current [dict get $parts currents] {
        if {$scale ne ""} {set after [expr {$scale*$current}]}
        lappend lines "Vml$word VDDML$word 0 $v"
        set points [list 0 $before $settle $before $start $current $stop $current $end $after]
        lappend lines [pwl_source Iword$word VDDML$word $points]
        incr word
    }
    lappend lines "Vml8 VDDML8 0 $v" "Iword8 VDDML8 0 100e-6"

    # Set the word current
    if {[dict get $parts word_current] ne ""} {
        lappend lines ".csparam word_current=[dict get $parts word_current]"
    }
    lappend lines {*}[dict get $parts extra]

    # Rename nodes and sources that a case leaves out
    set netlist {}
    foreach line $lines {
        foreach {from to} [dict get $parts rename] {
            set line [regsub -all -nocase "\\m$from\\M" $line $to]
        }
        lappend netlist $line
    }

    # Add the measurements
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist "" ".include $include" "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Hand values

# Work out the spread and the mean in uA
# spread = s/m with m = sum(I)/8 and s = sqrt(sum((I - m)^2)/(8 - 1)).
proc meter::hand_values {currents {divisor 7}} {
    set mean [expr {[tcl::mathop::+ {*}$currents]/double([llength $currents])}]
    set squares 0.0
    foreach current $currents {
        set squares [expr {$squares + ($current - $mean)**2}]
    }
    dict create spread [expr {sqrt($squares/$divisor)/$mean}] mean_ua [expr {$mean*1e6}]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, both figures as a dict
proc meter::measure {name parts} {
    variable figures
    set out [run_ngspice [ibias_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, error line, figures printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts} {
    variable figures
    lassign [attempt [ibias_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check both figures within one part in a million of the hand values
proc meter::check {got want {tolerance ""}} {
    variable tol
    if {$tolerance eq ""} {set tolerance $tol}
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {abs($reading - $value) > $tolerance*abs($value)} {
            lappend bad "$name $reading, want $value"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Measure and check in one step
proc meter::verify {name parts} {
    check [measure $name $parts] [hand_values [dict get $parts currents]]
}

# Tool and wiring

test meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test meter-0.2 {bench includes the pattern and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {ibias_pattern.inc ibias.control}

test meter-0.3 {bench sets word_current and raises EN at 300-350 ps} -body {
    set text [meter::slurp $meter::bench]
    list [regexp -all -inline -nocase -line {^\s*\.csparam\s+.*$} $text] \
        [regexp -all -inline -nocase -line {^\s*Ven\s+.*$} $text]
} -result {{{.csparam word_current={4*ibias}}} {{Ven EN 0 PWL(0 0 300p 0 350p {vdd})}}}

test meter-0.4 {control block runs its own 2 ns transient} -body {
    regexp -all -inline -nocase -line {^\s*tran\s+.*$} [meter::extract_control $meter::control]
} -result {{tran 20p 2n 0 20p}}

test meter-0.5 {default known deck runs clean and prints both figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {spread mean_ua}

# Spread against known currents

# Expect mean 21 uA, deviations -1 1 -2 4 0 -3 2 -1 uA, s = sqrt(36/7) uA, spread 0.10799;
# dividing by 8 instead of 7 would read 0.10102, which the tolerance refuses
test meter-1.1 {eight known currents read their spread with n - 1 and their mean} -body {
    set parts [meter::defaults]
    set got [meter::measure known $parts]
    set by_n [meter::hand_values [dict get $parts currents] 8]
    list [meter::verify known $parts] [format %.5f [dict get [meter::hand_values [dict get $parts currents]] spread]] \
        [format %.5f [dict get $by_n spread]] [expr {[meter::check $got [dict filter $by_n key spread]] eq "ok"}]
} -result {ok 0.10799 0.10102 0}

test meter-1.2 {the same currents in another order read the same spread} -body {
    set parts [meter::defaults]
    dict set parts currents {25e-6 18e-6 20e-6 23e-6 19e-6 21e-6 20e-6 22e-6}
    meter::verify permuted $parts
} -result ok

# Expect twice the spread at the same mean
test meter-1.3 {doubled deviations double the spread} -body {
    set parts [meter::defaults]
    dict set parts currents {19e-6 23e-6 17e-6 29e-6 21e-6 15e-6 25e-6 19e-6}
    set want [meter::hand_values [dict get $parts currents]]
    set default [meter::hand_values [dict get [meter::defaults] currents]]
    list [meter::verify doubled_deviation $parts] \
        [format %.6f [expr {[dict get $want spread]/[dict get $default spread]}]]
} -result {ok 2.000000}

# Expect the same spread and 42 uA
test meter-1.4 {doubled currents double the mean and keep the spread} -body {
    set parts [meter::defaults]
    dict set parts currents [lmap current [dict get $parts currents] {expr {2*$current}}]
    dict set parts word_current 42e-6
    set want [meter::hand_values [dict get $parts currents]]
    list [meter::verify doubled_current $parts] [format %.3f [dict get $want mean_ua]]
} -result {ok 42.000}

# Raise one word by 8 uA, so the mean moves by 1 uA and the spread by a known amount
test meter-1.5 {one word 8 uA higher reads the hand spread} -body {
    set parts [meter::defaults]
    dict set parts currents {20e-6 22e-6 19e-6 33e-6 21e-6 18e-6 23e-6 20e-6}
    set want [meter::hand_values [dict get $parts currents]]
    list [meter::verify one_high $parts] [format %.3f [dict get $want mean_ua]]
} -result {ok 22.000}

# Change the equal currents outside the window to 5 uA and 80 uA, which must move neither figure
test meter-1.6 {currents before and after the window do not count} -body {
    set parts [meter::defaults]
    dict set parts outside {5e-6 80e-6}
    meter::verify outside_window $parts
} -result ok

# Mean current limit

# Hold the currents at a mean of 21 uA and move word_current around it
test meter-2.1 {a mean 9 % above word_current passes} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/1.09}]
    meter::verify mean_plus_9 $parts
} -result ok

test meter-2.2 {a mean 11 % above word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/1.11}]
    meter::failure mean_plus_11 $parts
} -result {1 1 {}}

test meter-2.3 {a mean 9 % below word_current passes} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/0.91}]
    meter::verify mean_minus_9 $parts
} -result ok

test meter-2.4 {a mean 11 % below word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/0.89}]
    meter::failure mean_minus_11 $parts
} -result {1 1 {}}

# Shut-off lines in the window

test meter-3.1 {MLOFF rising in the window fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0 1000 0 1010 1.2 1100 1.2 1110 0}
    meter::failure mloff_rises $parts
} -result {1 1 {}}

test meter-3.2 {SRCOFF rising in the window fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts srcoff {0 0 1000 0 1010 1.2 1100 1.2 1110 0}
    meter::failure srcoff_rises $parts
} -result {1 1 {}}

# Stop 10 mV either side of VDD/2
test meter-3.3 {MLOFF reaching 0.59 V in the window passes} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0 1000 0 1010 0.59 1100 0.59 1110 0}
    meter::verify mloff_below_half $parts
} -result ok

test meter-3.4 {MLOFF reaching 0.61 V in the window fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0 1000 0 1010 0.61 1100 0.61 1110 0}
    meter::failure mloff_above_half $parts
} -result {1 1 {}}

test meter-3.5 {SRCOFF reaching 0.61 V at the end of the window fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts srcoff {0 0 1680 0 1690 0.61}
    meter::failure srcoff_late $parts
} -result {1 1 {}}

# Pulse MLOFF before EN rises, while the sources may still be off
test meter-3.6 {MLOFF high before EN rises passes} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0 50 0 60 1.2 150 1.2 160 0}
    meter::verify mloff_before_enable $parts
} -result ok

# The bench's own timing

# Raise EN at 300-350 ps as the bench does, so the window is 1525-1825 ps; ramp each word's
# current from its own value at 1.401 ns to three times it at 2.125 ns, so the run's linear
# interpolation is exact in the window and the mean is the value at 1675 ps, 1 + 2*274/724 of it.
# A window cut at 1800 ps would read 1 + 2*261.5/724 instead, 2 % less. Allow 1e-5 here, since the
# running integral is read between time points by straight lines.
test meter-4.1 {with the bench's EN timing the mean covers the whole 300 ps window} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 300 0 350 1.2}
    dict set parts times {1300 1400 1401 2125}
    dict set parts after_scale 3
    dict set parts word_current [expr {21e-6*(1 + 2*274.0/724.0)}]
    set window [lmap current [dict get $parts currents] {expr {$current*(1 + 2*274.0/724.0)}}]
    meter::check [meter::measure bench_timing $parts] [meter::hand_values $window] 1e-5
} -result ok

# Raise SRCOFF at 1.81 ns, inside the 1525-1825 ps window of the bench's EN timing
test meter-4.2 {with the bench's EN timing SRCOFF late in the window fails} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 300 0 350 1.2}
    dict set parts srcoff {0 0 1805 0 1810 1.2}
    meter::failure bench_timing_srcoff $parts
} -result {1 1 {}}

# Missing and garbled inputs

test meter-5.1 {missing .csparam word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current {}
    meter::failure no_csparam $parts
} -result {1 1 {}}

test meter-5.2 {missing MLOFF node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0 1000 0 1010 1.2}
    dict set parts rename {MLOFF MLOFF_CUT}
    meter::failure no_mloff $parts
} -result {1 1 {}}

test meter-5.3 {missing SRCOFF node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts srcoff {0 0 1000 0 1010 1.2}
    dict set parts rename {SRCOFF SRCOFF_CUT}
    meter::failure no_srcoff $parts
} -result {1 1 {}}

# Word 2's stale 19 uA would stand in for word 3's 25 uA
test meter-5.4 {missing source vml3 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml3 Vspare3}
    meter::failure no_vml3 $parts
} -result {1 1 {}}

test meter-5.5 {EN that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en {0 0}
    meter::failure no_enable $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test meter-5.6 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN EN 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test meter-5.7 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print spread"]
    meter::figure [meter::run_ngspice [meter::ibias_deck truncated $parts]] spread
} -returnCodes error -result {no 'spread =' line in ngspice output}

test meter-5.8 {a figure that is not a number raises an error} -body {
    meter::figure "spread = nan" spread
} -returnCodes error -result {'spread =' is not a number: nan}

test meter-5.9 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
