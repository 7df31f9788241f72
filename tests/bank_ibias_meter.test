# Bias bank spread bench meter test

# Run the bank spread bench's own control block on known currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches bank_ibias.control]
    variable bench   [file join $root benches ibias.sp]
    variable rundir  [file join $root build tests bank_ibias_meter]
    variable supply  1.2
    variable figures {spread mean_ua dummy_ua}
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

# Default known circuit
# Each word's VDDML source feeds an ideal sink of the word's current, so the source delivers
# exactly that current at the operating point. Word 8, the dummy, sinks 100 uA, which must
# not count in the spread or the mean.
proc meter::defaults {} {
    dict create \
        currents {20e-6 22e-6 19e-6 25e-6 21e-6 18e-6 23e-6 20e-6} \
        dummy 100e-6 \
        word_current 21e-6 \
        rename {} \
        extra {} \
        include {}
}

# Build a spread deck from the parts around the control block
proc meter::ibias_deck {name parts} {
    variable supply
    variable control
    set lines [list "bank_ibias meter test $name" ""]

    # Sink each word's current from its own source
    lappend lines "Vsa VDDSA 0 $supply"
    set word 0
    foreach current [list {*}[dict get $parts currents] [dict get $parts dummy]] {
        lappend lines "Vml$word VDDML$word 0 $supply" "Iword$word VDDML$word 0 $current"
        incr word
    }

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

# Work out the spread, the mean and the dummy in uA
# spread = s/m with m = sum(I)/8 and s = sqrt(sum((I - m)^2)/(8 - 1)).
proc meter::hand_values {currents dummy {divisor 7}} {
    set mean [expr {[tcl::mathop::+ {*}$currents]/double([llength $currents])}]
    set squares 0.0
    foreach current $currents {
        set squares [expr {$squares + ($current - $mean)**2}]
    }
    dict create spread [expr {sqrt($squares/$divisor)/$mean}] mean_ua [expr {$mean*1e6}] \
        dummy_ua [expr {$dummy*1e6}]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "bank_ibias meter: running $name"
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
    puts "bank_ibias meter: running $name, which must fail"
    lassign [attempt [ibias_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check the figures within one part in a million of the hand values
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
    check [measure $name $parts] [hand_values [dict get $parts currents] [dict get $parts dummy]]
}

# Tool and wiring

test bank_ibias-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test bank_ibias-0.2 {bench includes this control block only} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {bank_ibias.control}

test bank_ibias-0.3 {bench sets the pin currents, word_current and the drain level} -body {
    set text [meter::slurp $meter::bench]
    list [regexp -all -inline -nocase -line {^\s*\.csparam\s+.*$} $text] \
        [regexp -all -inline -nocase -line {^\s*\.param\s+.*$} $text] \
        [regexp -all -inline -nocase -line {^\s*I(?:bias|fb)\s+.*$} $text] \
        [regexp -all -inline -nocase -line {^\s*Vpd\s+.*$} $text]
} -result {{{.csparam word_current={4*ibias}}} {{.param drain_level=0.1} {.param ibias=5u}}\
    {{Ibias IBIAS 0 {ibias}} {Ifb IFB 0 15u}} {{Vpd PD 0 0}}}

# Expect every word's switch from its own VDDML to its S at 0 V gate, and every D on the drain level
test bank_ibias-0.4 {bench closes nine 2/0.13 switches and holds nine drains} -body {
    set text [meter::slurp $meter::bench]
    set switches 0
    set drains 0
    foreach word {0 1 2 3 4 5 6 7 8} {
        incr switches [regexp -nocase -line \
            "^Xsw$word S$word 0 VDDML$word VDDML$word sg13_lv_pmos w=2u l=0.13u\$" $text]
        incr drains [regexp -nocase -line "^Vd$word D$word 0 \\{drain_level\\}\$" $text]
    }
    list $switches $drains
} -result {9 9}

test bank_ibias-0.5 {control block finds an operating point on one thread} -body {
    set block [meter::extract_control $meter::control]
    set lines [split $block \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lsearch -all -inline -regexp $lines {^\s*(op|tran|dc|ac|noise)\M}]
} -result {{{set num_threads=1}} op}

test bank_ibias-0.6 {default known deck runs clean and prints all three figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {spread mean_ua dummy_ua}

# Spread against known currents

# Expect mean 21 uA, deviations -1 1 -2 4 0 -3 2 -1 uA, s = sqrt(36/7) uA, spread 0.10799;
# dividing by 8 instead of 7 would read 0.10102, which the tolerance refuses
test bank_ibias-1.1 {eight known currents read their spread with n - 1, their mean and the dummy} -body {
    set parts [meter::defaults]
    set got [meter::measure known $parts]
    set want [meter::hand_values [dict get $parts currents] 100e-6]
    set by_n [meter::hand_values [dict get $parts currents] 100e-6 8]
    list [meter::check $got $want] [format %.5f [dict get $want spread]] \
        [format %.5f [dict get $by_n spread]] [expr {[meter::check $got [dict filter $by_n key spread]] eq "ok"}]
} -result {ok 0.10799 0.10102 0}

test bank_ibias-1.2 {the same currents in another order read the same spread} -body {
    set parts [meter::defaults]
    dict set parts currents {25e-6 18e-6 20e-6 23e-6 19e-6 21e-6 20e-6 22e-6}
    meter::verify permuted $parts
} -result ok

# Expect twice the spread at the same mean
test bank_ibias-1.3 {doubled deviations double the spread} -body {
    set parts [meter::defaults]
    dict set parts currents {19e-6 23e-6 17e-6 29e-6 21e-6 15e-6 25e-6 19e-6}
    set want [meter::hand_values [dict get $parts currents] 100e-6]
    set default [meter::hand_values [dict get [meter::defaults] currents] 100e-6]
    list [meter::verify doubled_deviation $parts] \
        [format %.6f [expr {[dict get $want spread]/[dict get $default spread]}]]
} -result {ok 2.000000}

# Move the dummy from 100 uA to 1 uA, which must change dummy_ua alone
test bank_ibias-1.4 {the dummy word counts in neither the spread nor the mean} -body {
    set parts [meter::defaults]
    dict set parts dummy 1e-6
    set got [meter::measure light_dummy $parts]
    set default [meter::hand_values [dict get $parts currents] 100e-6]
    list [meter::check $got [meter::hand_values [dict get $parts currents] 1e-6]] \
        [meter::check $got [dict remove $default dummy_ua]]
} -result {ok ok}

# Raise one word by 8 uA, so the mean moves by 1 uA and the spread by a known amount
test bank_ibias-1.5 {one word 8 uA higher reads the hand spread} -body {
    set parts [meter::defaults]
    dict set parts currents {20e-6 22e-6 19e-6 33e-6 21e-6 18e-6 23e-6 20e-6}
    dict set parts word_current 22e-6
    set want [meter::hand_values [dict get $parts currents] 100e-6]
    list [meter::verify one_high $parts] [format %.3f [dict get $want mean_ua]]
} -result {ok 22.000}

# Mean current limit

# Hold the currents at a mean of 21 uA and move word_current around it
test bank_ibias-2.1 {a mean 9.5 % above word_current passes} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/1.095}]
    meter::verify mean_plus_9_5 $parts
} -result ok

test bank_ibias-2.2 {a mean 10.5 % above word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/1.105}]
    meter::failure mean_plus_10_5 $parts
} -result {1 1 {}}

test bank_ibias-2.3 {a mean 9.5 % below word_current passes} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/0.905}]
    meter::verify mean_minus_9_5 $parts
} -result ok

test bank_ibias-2.4 {a mean 10.5 % below word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current [expr {21e-6/0.895}]
    meter::failure mean_minus_10_5 $parts
} -result {1 1 {}}

# Positive currents

# Keep the mean within 10 % of word_current in each case, so that only the sign check can fail
test bank_ibias-3.1 {a word of 1 nA passes} -body {
    set parts [meter::defaults]
    dict set parts currents {20e-6 22e-6 19e-6 25e-6 21e-6 1e-9 23e-6 20e-6}
    dict set parts word_current [expr {150.001e-6/8}]
    meter::verify word_1na $parts
} -result ok

test bank_ibias-3.2 {a word of 0 A fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts currents {20e-6 22e-6 19e-6 25e-6 21e-6 0 23e-6 20e-6}
    dict set parts word_current [expr {150e-6/8}]
    meter::failure word_zero $parts
} -result {1 1 {}}

# Let word 5's source take in 1 uA, while word 3 carries 2 uA more to hold the mean
test bank_ibias-3.3 {a word whose source takes in current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts currents {20e-6 22e-6 19e-6 44e-6 21e-6 -1e-6 23e-6 20e-6}
    meter::failure word_negative $parts
} -result {1 1 {}}

test bank_ibias-3.4 {a dummy of 0 A fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts dummy 0
    meter::failure dummy_zero $parts
} -result {1 1 {}}

# Missing and garbled inputs

test bank_ibias-4.1 {missing .csparam word_current fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts word_current {}
    meter::failure no_csparam $parts
} -result {1 1 {}}

# Word 2's stale 19 uA would stand in for word 3's 25 uA
test bank_ibias-4.2 {missing source vml3 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml3 Vspare3}
    meter::failure no_vml3 $parts
} -result {1 1 {}}

test bank_ibias-4.3 {missing dummy source vml8 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml8 Vspare8}
    meter::failure no_vml8 $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test bank_ibias-4.4 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN VDDSA 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

# Put two voltage sources of different values on one node, so the operating point has no solution
test bank_ibias-4.5 {an operating point that fails fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vloop1 LOOP 0 1" "Vloop2 LOOP 0 2"}
    meter::failure no_operating_point $parts
} -result {1 1 {}}

test bank_ibias-4.6 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print spread"]
    meter::figure [meter::run_ngspice [meter::ibias_deck truncated $parts]] spread
} -returnCodes error -result {no 'spread =' line in ngspice output}

test bank_ibias-4.7 {a figure that is not a number raises an error} -body {
    meter::figure "spread = nan" spread
} -returnCodes error -result {'spread =' is not a number: nan}

test bank_ibias-4.8 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
