# Bias bank standby bench meter test

# Run the standby bench's own control block on known supply currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches bank_standby.control]
    variable bench   [file join $root benches bank_standby.sp]
    variable rundir  [file join $root build tests bank_standby_meter]
    variable supply  1.2
    variable figures {i_sinks_on_ua i_sinks_off_ua i_ua}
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
# Each supply source feeds a resistor to VSS that draws a known current: 1 uA from VDDSA and
# 0.1 to 0.9 uA from VDDML0 to VDDML8. Each sink pin is clamped to VSS through 10 kOhm, as the
# bank's clamps do in PD, so the sinks draw from VSS and both cases read 5.5 uA. A case adds
# elements on the pins through bias_load and feedback_load.
proc meter::defaults {} {
    dict create \
        vddsa 1e-6 \
        words {0.1e-6 0.2e-6 0.3e-6 0.4e-6 0.5e-6 0.6e-6 0.7e-6 0.8e-6 0.9e-6} \
        bias_sink 5u \
        feedback_sink 15u \
        bias_load {"Rclamp_bias IBIAS 0 10k"} \
        feedback_load {"Rclamp_fb IFB 0 10k"} \
        pd 1.2 \
        rename {} \
        extra {} \
        include {}
}

# Build a standby deck from the parts around the control block
proc meter::standby_deck {name parts} {
    variable supply
    variable control
    set lines [list "bank_standby meter test $name" ""]

    # Load each supply with a resistor of the known current
    lappend lines "Vsa VDDSA 0 $supply" "Rsa VDDSA 0 [expr {$supply/[dict get $parts vddsa]}]"
    set word 0
    foreach current [dict get $parts words] {
        lappend lines "Vml$word VDDML$word 0 $supply" "Rml$word VDDML$word 0 [expr {$supply/$current}]"
        incr word
    }

    # Add the sinks, their pins and PD
    lappend lines "Ibias IBIAS 0 [dict get $parts bias_sink]" "Ifb IFB 0 [dict get $parts feedback_sink]"
    lappend lines {*}[dict get $parts bias_load] {*}[dict get $parts feedback_load]
    lappend lines "Vpd PD 0 [dict get $parts pd]"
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

# Work out both cases and the larger in uA
# With the sinks off every pin element carries no current, so the off case is the sum of the known
# currents. The on case adds what the pin elements draw from the supplies, which each case works out.
proc meter::hand_values {parts {on_extra 0.0}} {
    set off [expr {[dict get $parts vddsa] + [tcl::mathop::+ {*}[dict get $parts words]]}]
    set on [expr {$off + $on_extra}]
    dict create i_sinks_on_ua [expr {1e6*$on}] i_sinks_off_ua [expr {1e6*$off}] \
        i_ua [expr {1e6*max($on, $off)}]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "bank_standby meter: running $name"
    set out [run_ngspice [standby_deck $name $parts]]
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
    puts "bank_standby meter: running $name, which must fail"
    lassign [attempt [standby_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Read the last error line of a case's log
# Cases whose circuits make ngspice report errors of its own use it to show which check stopped the run.
proc meter::last_error {name} {
    variable rundir
    set found ""
    foreach line [split [slurp [file join $rundir $name.log]] \n] {
        if {[string match "Error: *" $line]} {set found $line}
    }
    return $found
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

# Format the hand values for a result
proc meter::rounded {want} {
    lmap figure $meter::figures {format %.3f [dict get $want $figure]}
}

# Tool and wiring

test bank_standby-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test bank_standby-0.2 {bench includes this control block only} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {bank_standby.control}

test bank_standby-0.3 {bench sinks the pin currents with PD high} -body {
    set text [meter::slurp $meter::bench]
    regexp -all -inline -nocase -line {^\s*(?:Ibias|Ifb|Vpd)\s+.*$} $text
} -result {{Ibias IBIAS 0 5u} {Ifb IFB 0 15u} {Vpd PD 0 {vdd}}}

# Expect the switches of the spread bench and every drain at VSS
test bank_standby-0.4 {bench closes nine 2/0.13 switches and grounds nine drains} -body {
    set text [meter::slurp $meter::bench]
    set switches 0
    set drains 0
    foreach word {0 1 2 3 4 5 6 7 8} {
        incr switches [regexp -nocase -line \
            "^Xsw$word S$word 0 VDDML$word VDDML$word sg13_lv_pmos w=2u l=0.13u\$" $text]
        incr drains [regexp -nocase -line "^Vd$word D$word 0 0\$" $text]
    }
    list $switches $drains
} -result {9 9}

test bank_standby-0.5 {control block finds its operating points on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lsearch -all -inline -regexp $lines {^\s*(op|tran|dc|ac|noise)\M}]
} -result {{{set num_threads=1}} {{  op}}}

test bank_standby-0.6 {default known deck runs clean and prints all three figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {i_sinks_on_ua i_sinks_off_ua i_ua}

# Sums against known currents

# Expect 1 uA from VDDSA and 4.5 uA from the nine VDDML sources in both cases
test bank_standby-1.1 {sinks clamped to VSS add nothing, so both cases read the supplies' sum} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure known $parts] $want] [meter::rounded $want]
} -result {ok {5.500 5.500 5.500}}

# Give the ten sources 10 nA times 1, 2, 4 and on to 512, so that a source left out or counted
# twice gives another sum than 10.23 uA
test bank_standby-1.2 {every source counts once} -body {
    set parts [meter::defaults]
    dict set parts vddsa 5.12e-6
    dict set parts words {0.01e-6 0.02e-6 0.04e-6 0.08e-6 0.16e-6 0.32e-6 0.64e-6 1.28e-6 2.56e-6}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure binary $parts] $want] [meter::rounded $want]
} -result {ok {10.230 10.230 10.230}}

# Feed IBIAS from VDDML3 through 1 kOhm with no clamp, so the sink draws its 5 uA from a supply
test bank_standby-1.3 {sinks-on larger: a sink fed from a supply adds its current} -body {
    set parts [meter::defaults]
    dict set parts bias_load {"Rpath VDDML3 IBIAS 1k"}
    set want [meter::hand_values $parts 5e-6]
    list [meter::check [meter::measure sinks_on_larger $parts] $want] [meter::rounded $want]
} -result {ok {10.500 5.500 10.500}}

# Let a transconductance of 10 uS from VDDSA follow IFB, which the 15 uA sink pulls to -0.15 V
# through its clamp, so the sinks take 1.5 uA off VDDSA
test bank_standby-1.4 {sinks-off larger: a sink that lowers a supply current reads the off case} -body {
    set parts [meter::defaults]
    dict set parts feedback_load {"Rclamp_fb IFB 0 10k" "Gtrim VDDSA 0 IFB 0 10u"}
    set want [meter::hand_values $parts -1.5e-6]
    list [meter::check [meter::measure sinks_off_larger $parts] $want] [meter::rounded $want]
} -result {ok {4.000 5.500 5.500}}

# Feed IFB from VDDML8, the dummy's source, so its 15 uA counts too
test bank_standby-1.5 {a sink fed from the dummy's supply counts} -body {
    set parts [meter::defaults]
    dict set parts feedback_load {"Rpath VDDML8 IFB 1k"}
    set want [meter::hand_values $parts 15e-6]
    list [meter::check [meter::measure dummy_supply $parts] $want] [meter::rounded $want]
} -result {ok {20.500 5.500 20.500}}

# PD level

test bank_standby-2.1 {PD at 0.61 V, just above half the supply, passes} -body {
    set parts [meter::defaults]
    dict set parts pd 0.61
    meter::check [meter::measure pd_above_half $parts] [meter::hand_values $parts]
} -result ok

test bank_standby-2.2 {PD at 0.59 V, just below half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pd 0.59
    meter::failure pd_below_half $parts
} -result {1 1 {}}

# Sinks in the deck

test bank_standby-3.1 {a deck with IFB at 0 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts feedback_sink 0
    meter::failure feedback_sink_zero $parts
} -result {1 1 {}}

test bank_standby-3.2 {a deck with a negative IBIAS sink fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts bias_sink -5u
    meter::failure bias_sink_negative $parts
} -result {1 1 {}}

# Missing and garbled inputs

test bank_standby-4.1 {missing source vsa fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vsa Vspare}
    meter::failure no_vsa $parts
} -result {1 1 {}}

test bank_standby-4.2 {missing dummy source vml8 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml8 Vspare8}
    meter::failure no_vml8 $parts
} -result {1 1 {}}

test bank_standby-4.3 {missing sink ibias fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Ibias Ispare}
    meter::failure no_ibias $parts
} -result {1 1 {}}

test bank_standby-4.4 {missing sink ifb fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Ifb Ispare}
    meter::failure no_ifb $parts
} -result {1 1 {}}

test bank_standby-4.5 {missing PD node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {PD PD_CUT}
    meter::failure no_pd $parts
} -result {1 1 {}}

test bank_standby-4.6 {missing VDDSA node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VDDSA VDDSA_CUT}
    meter::failure no_vddsa $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test bank_standby-4.7 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN PD 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

# Put two voltage sources of different values on one node, so no operating point exists
test bank_standby-4.8 {an operating point that fails fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vloop1 LOOP 0 1" "Vloop2 LOOP 0 2"}
    meter::failure no_operating_point $parts
} -result {1 1 {}}

# Take a square root of -0.01 V - V(IBIAS), which has a value only while the sink pulls IBIAS to
# -0.05 V, so the first operating point solves and the second must not read the first one's values
test bank_standby-4.9 {an operating point that fails with the sinks off fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Bfail FAIL 0 V=sqrt(-V(IBIAS)-0.01)" "Rfail FAIL 0 1k" ".nodeset v(ibias)=-0.05"}
    list {*}[meter::failure no_second_operating_point $parts] [meter::last_error no_second_operating_point]
} -result {1 1 {} {Error: v(vddsa) or v(pd) is missing}}

test bank_standby-4.10 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print i_ua"]
    meter::figure [meter::run_ngspice [meter::standby_deck truncated $parts]] i_ua
} -returnCodes error -result {no 'i_ua =' line in ngspice output}

test bank_standby-4.11 {a figure that is not a number raises an error} -body {
    meter::figure "i_ua = nan" i_ua
} -returnCodes error -result {'i_ua =' is not a number: nan}

test bank_standby-4.12 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
