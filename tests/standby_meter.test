# Block standby bench meter test

# Run the block standby bench's own control block on known supply currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches standby.control]
    variable bench   [file join $root benches standby.sp]
    variable rundir  [file join $root build tests standby_meter]
    variable supply  1.2
    variable figures {i_sinks_on_ua i_sinks_off_ua i_ua}
    variable tol     1e-6
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Known currents

# Default known circuit
# Each of the eleven supply sources feeds a resistor to VSS that draws a known current: 0.2 uA
# from VDD, 1 uA from VDDSA and 0.1 to 0.9 uA from VDDML0 to VDDML8. Each sink pin is clamped to
# VSS through 10 kOhm, as the bank's clamps do in PD, so the sinks draw from VSS and both cases
# read 5.7 uA. A case adds elements on the pins through bias_load and feedback_load.
proc meter::defaults {} {
    variable supply
    dict create \
        vdd 0.2e-6 \
        vddsa 1e-6 \
        words {0.1e-6 0.2e-6 0.3e-6 0.4e-6 0.5e-6 0.6e-6 0.7e-6 0.8e-6 0.9e-6} \
        bias_sink 5u \
        feedback_sink 15u \
        bias_load {"Rclamp_bias IBIAS 0 10k"} \
        feedback_load {"Rclamp_fb IFB 0 10k"} \
        pd $supply \
        en 0 \
        slen 0 \
        rename {} \
        extra {} \
        include {}
}

# Build a standby deck from the parts around the control block
proc meter::standby_deck {name parts} {
    variable supply
    variable control
    set lines [list "standby meter test $name" ""]

    # Load each supply with a resistor of the known current
    lappend lines "Vdd VDD 0 $supply" "Rdd VDD 0 [expr {$supply/[dict get $parts vdd]}]"
    lappend lines "Vsa VDDSA 0 $supply" "Rsa VDDSA 0 [expr {$supply/[dict get $parts vddsa]}]"
    set word 0
    foreach current [dict get $parts words] {
        lappend lines "Vml$word VDDML$word 0 $supply" "Rml$word VDDML$word 0 [expr {$supply/$current}]"
        incr word
    }

    # Add the sinks, their pins and the control inputs
    lappend lines "Ibias IBIAS 0 [dict get $parts bias_sink]" "Ifb IFB 0 [dict get $parts feedback_sink]"
    lappend lines {*}[dict get $parts bias_load] {*}[dict get $parts feedback_load]
    lappend lines "Vpd PD 0 [dict get $parts pd]" "Ven EN 0 [dict get $parts en]" \
        "Vslen SLEN 0 [dict get $parts slen]"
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
# currents and of a case's own load on both. The on case adds what the pin elements draw from the
# supplies, which each case works out.
proc meter::hand_values {parts {on_extra 0.0} {both_extra 0.0}} {
    set off [expr {[dict get $parts vdd] + [dict get $parts vddsa] + [tcl::mathop::+ {*}[dict get $parts words]] + $both_extra}]
    set on [expr {$off + $on_extra}]
    dict create i_sinks_on_ua [expr {1e6*$on}] i_sinks_off_ua [expr {1e6*$off}] \
        i_ua [expr {1e6*max($on, $off)}]
}

# Running ngspice

# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "standby meter: running $name"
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
    puts "standby meter: running $name, which must fail"
    lassign [attempt [standby_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check the figures within one part in a million of the hand values
proc meter::check {got want} {
    variable tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {abs($reading - $value) > $tol*abs($value)} {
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

test standby-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test standby-0.2 {bench includes the block, a stored pattern with a fixed key and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {tcam8x16_dut.inc store_pattern_block.inc standby.control}

test standby-0.3 {bench sinks the pin currents with PD high and EN and SLEN low} -body {
    set text [meter::slurp $meter::bench]
    regexp -all -inline -nocase -line {^\s*(?:Ibias|Ifb|Vpd|Ven|Vslen)\s+.*$} $text
} -result {{Ibias IBIAS 0 5u} {Ifb IFB 0 15u} {Vpd PD 0 {vdd}} {Ven EN 0 0} {Vslen SLEN 0 0}}

test standby-0.4 {bench tips the dummy word's cells with BLB rising after the operating point} -body {
    regexp -all -inline -nocase -line {^\s*Vbl\w*\s+.*$} [meter::slurp $meter::bench]
} -result {{Vbl BL 0 {vdd}} {Vblb BLB 0 PWL(0 0 100p 0 200p {vdd})}}

test standby-0.5 {control block runs Gear's method at a 20 ps cap on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lmap line [lsearch -all -inline -regexp $lines {^\s*(option|op|tran|dc|ac|noise)\M}] {string trim $line}]
} -result {{{set num_threads=1}} {{option method=gear} {tran 20p 2n 0 20p}}}

test standby-0.6 {default known deck runs clean and prints all three figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {i_sinks_on_ua i_sinks_off_ua i_ua}

# Sums against known currents

# Expect 0.2 uA from VDD, 1 uA from VDDSA and 4.5 uA from the nine VDDML sources in both cases
test standby-1.1 {sinks clamped to VSS add nothing, so both cases read the supplies' sum} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure known $parts] $want] [meter::rounded $want]
} -result {ok {5.700 5.700 5.700}}

# Give the eleven sources 1 nA times 1, 2, 4 and on to 1024, so that a source left out or
# counted twice gives another sum than 2.047 uA
test standby-1.2 {every source counts once, VDD with them} -body {
    set parts [meter::defaults]
    dict set parts vdd 1.024e-6
    dict set parts vddsa 0.512e-6
    dict set parts words {0.001e-6 0.002e-6 0.004e-6 0.008e-6 0.016e-6 0.032e-6 0.064e-6 0.128e-6 0.256e-6}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure binary $parts] $want] [meter::rounded $want]
} -result {ok {2.047 2.047 2.047}}

# Feed IBIAS from VDD through 1 kOhm with no clamp, so the sink draws its 5 uA from a supply
test standby-1.3 {sinks-on larger: a sink fed from VDD adds its current} -body {
    set parts [meter::defaults]
    dict set parts bias_load {"Rpath VDD IBIAS 1k"}
    set want [meter::hand_values $parts 5e-6]
    list [meter::check [meter::measure sinks_on_larger $parts] $want] [meter::rounded $want]
} -result {ok {10.700 5.700 10.700}}

# Let a transconductance of 10 uS from VDDSA follow IFB, which the 15 uA sink pulls to -0.15 V
# through its clamp, so the sinks take 1.5 uA off VDDSA
test standby-1.4 {sinks-off larger: a sink that lowers a supply current reads the off case} -body {
    set parts [meter::defaults]
    dict set parts feedback_load {"Rclamp_fb IFB 0 10k" "Gtrim VDDSA 0 IFB 0 10u"}
    set want [meter::hand_values $parts -1.5e-6]
    list [meter::check [meter::measure sinks_off_larger $parts] $want] [meter::rounded $want]
} -result {ok {4.200 5.700 5.700}}

# Lift VDDML4 by 0.31 uA, so the sum is 1.01 uA, 1 % over the 1 uA row
test standby-1.5 {a sum just over the row's 1 uA reads above it} -body {
    set parts [meter::defaults]
    dict set parts vdd 0.05e-6
    dict set parts vddsa 0.05e-6
    dict set parts words {0.1e-6 0.1e-6 0.1e-6 0.1e-6 0.41e-6 0.05e-6 0.05e-6 0.05e-6 0.05e-6}
    set got [meter::measure just_over $parts]
    list [meter::check $got [meter::hand_values $parts]] [expr {[dict get $got i_ua] > 1.0}]
} -result {ok 1}

# Control levels

test standby-2.1 {PD at 0.61 V, just above half the supply, passes} -body {
    set parts [meter::defaults]
    dict set parts pd 0.61
    meter::check [meter::measure pd_above_half $parts] [meter::hand_values $parts]
} -result ok

test standby-2.2 {PD at 0.59 V, just below half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pd 0.59
    meter::failure pd_below_half $parts
} -result {1 1 {}}

test standby-2.3 {EN at 0.59 V, just below half the supply, passes} -body {
    set parts [meter::defaults]
    dict set parts en 0.59
    meter::check [meter::measure en_below_half $parts] [meter::hand_values $parts]
} -result ok

test standby-2.4 {EN at 0.61 V, just above half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en 0.61
    meter::failure en_above_half $parts
} -result {1 1 {}}

test standby-2.5 {SLEN at 0.61 V, just above half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts slen 0.61
    meter::failure slen_above_half $parts
} -result {1 1 {}}

# Settling

# Step a source to 1.2 V at 0.5 ns into 1 MOhm and 1 pF, a 1 us time constant, and draw its
# charging current from VDD: 1.2 uA exp(-1.495 ns / 1 us) at 2 ns, which falls 0.6 nA from 1.5 ns
test standby-3.1 {a slow charge that barely moves in the last 0.5 ns counts as settled} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vstep STEP 0 PWL(0 0 0.5n 0 0.51n 1.2)" "Rslow STEP SLOW 1meg" "Cslow SLOW 0 1p"
        "Gdraw VDD 0 STEP SLOW 1u"}
    set extra [expr {1.2e-6*exp(-1.495e-9/1e-6)}]
    meter::check [meter::measure slow_charge $parts] [meter::hand_values $parts 0.0 $extra]
} -result ok

# Step the source at 1 ns into 1 MOhm and 1 fF, a 1 ns time constant, so the drawn current falls
# from 0.73 uA at 1.5 ns to 0.44 uA at 2 ns
test standby-3.2 {a current that still moves from 1.5 ns to 2 ns fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vstep STEP 0 PWL(0 0 1n 0 1.01n 1.2)" "Rfast STEP FAST 1meg" "Cfast FAST 0 1f"
        "Gdraw VDD 0 STEP FAST 1u"}
    meter::failure moving $parts
} -result {1 1 {}}

# Sinks in the deck

test standby-4.1 {a deck with IFB at 0 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts feedback_sink 0
    meter::failure feedback_sink_zero $parts
} -result {1 1 {}}

test standby-4.2 {a deck with a negative IBIAS sink fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts bias_sink -5u
    meter::failure bias_sink_negative $parts
} -result {1 1 {}}

# Missing and garbled inputs

test standby-5.1 {missing source vdd fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vdd Vspare}
    meter::failure no_vdd_source $parts
} -result {1 1 {}}

test standby-5.2 {missing dummy source vml8 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml8 Vspare8}
    meter::failure no_vml8 $parts
} -result {1 1 {}}

test standby-5.3 {missing sink ifb fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Ifb Ispare}
    meter::failure no_ifb $parts
} -result {1 1 {}}

test standby-5.4 {missing SLEN node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {SLEN SLEN_CUT}
    meter::failure no_slen $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test standby-5.5 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN PD 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test standby-5.6 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print i_ua"]
    meter::figure [meter::run_ngspice [meter::standby_deck truncated $parts]] i_ua
} -returnCodes error -result {no 'i_ua =' line in ngspice output}

test standby-5.7 {a figure that is not a number raises an error} -body {
    meter::figure "i_ua = nan" i_ua
} -returnCodes error -result {'i_ua =' is not a number: nan}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
