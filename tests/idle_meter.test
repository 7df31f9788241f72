# Block idle bench meter test

# Run the block idle bench's own control block on known supply currents, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches idle.control]
    variable bench   [file join $root benches idle.sp]
    variable rundir  [file join $root build tests idle_meter]
    variable supply  1.2
    variable figures {idle_vdd_ua idle_vddsa_ua idle_vddml_ua idle_ua}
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
# from VDD, 1 uA from VDDSA and 0.1 to 0.9 uA from VDDML0 to VDDML8, 5.7 uA in all. The sinks
# pull their pins through 10 kOhm to VSS, and PD, EN and SLEN are low.
proc meter::defaults {} {
    dict create \
        vdd 0.2e-6 \
        vddsa 1e-6 \
        words {0.1e-6 0.2e-6 0.3e-6 0.4e-6 0.5e-6 0.6e-6 0.7e-6 0.8e-6 0.9e-6} \
        pd 0 \
        en 0 \
        slen 0 \
        rename {} \
        extra {} \
        include {}
}

# Build an idle deck from the parts around the control block
proc meter::idle_deck {name parts} {
    variable supply
    variable control
    set lines [list "idle meter test $name" ""]

    # Load each supply with a resistor of the known current
    lappend lines "Vdd VDD 0 $supply" "Rdd VDD 0 [expr {$supply/[dict get $parts vdd]}]"
    lappend lines "Vsa VDDSA 0 $supply" "Rsa VDDSA 0 [expr {$supply/[dict get $parts vddsa]}]"
    set word 0
    foreach current [dict get $parts words] {
        lappend lines "Vml$word VDDML$word 0 $supply" "Rml$word VDDML$word 0 [expr {$supply/$current}]"
        incr word
    }

    # Add the sinks and the control inputs
    lappend lines "Ibias IBIAS 0 5u" "Rbias IBIAS 0 10k" "Ifb IFB 0 15u" "Rfb IFB 0 10k"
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

# Work out the parts and the total in uA, with a case's own load on VDD
proc meter::hand_values {parts {vdd_extra 0.0}} {
    set vdd [expr {[dict get $parts vdd] + $vdd_extra}]
    set vddsa [dict get $parts vddsa]
    set words [tcl::mathop::+ {*}[dict get $parts words]]
    dict create idle_vdd_ua [expr {1e6*$vdd}] idle_vddsa_ua [expr {1e6*$vddsa}] \
        idle_vddml_ua [expr {1e6*$words}] idle_ua [expr {1e6*($vdd + $vddsa + $words)}]
}

# Running ngspice

# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "idle meter: running $name"
    set out [run_ngspice [idle_deck $name $parts]]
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
    puts "idle meter: running $name, which must fail"
    lassign [attempt [idle_deck $name $parts]] status out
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

test idle-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test idle-0.2 {bench includes the block, a stored pattern with a fixed key and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {tcam8x16_dut.inc store_pattern_block.inc idle.control}

test idle-0.3 {bench sinks the pin currents with PD, EN and SLEN low} -body {
    set text [meter::slurp $meter::bench]
    regexp -all -inline -nocase -line {^\s*(?:Ibias|Ifb|Vpd|Ven|Vslen)\s+.*$} $text
} -result {{Ibias IBIAS 0 5u} {Ifb IFB 0 15u} {Vpd PD 0 0} {Ven EN 0 0} {Vslen SLEN 0 0}}

test idle-0.4 {bench tips the dummy word's cells with BLB rising after the operating point} -body {
    regexp -all -inline -nocase -line {^\s*Vbl\w*\s+.*$} [meter::slurp $meter::bench]
} -result {{Vbl BL 0 {vdd}} {Vblb BLB 0 PWL(0 0 100p 0 200p {vdd})}}

test idle-0.5 {control block runs Gear's method at a 20 ps cap on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lmap line [lsearch -all -inline -regexp $lines {^\s*(option|op|tran|dc|ac|noise)\M}] {string trim $line}]
} -result {{{set num_threads=1}} {{option method=gear} {tran 20p 2n 0 20p}}}

test idle-0.6 {default known deck runs clean and prints all four figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {idle_vdd_ua idle_vddsa_ua idle_vddml_ua idle_ua}

# Sums against known currents

# Expect 0.2 uA from VDD, 1 uA from VDDSA and 4.5 uA from the nine VDDML sources
test idle-1.1 {the parts and the total read the known currents} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure known $parts] $want] [meter::rounded $want]
} -result {ok {0.200 1.000 4.500 5.700}}

# Give the eleven sources 1 nA times 1, 2, 4 and on to 1024, so that a source left out,
# counted twice or put in the wrong part gives other figures
test idle-1.2 {every source counts once and in its own part} -body {
    set parts [meter::defaults]
    dict set parts vdd 1.024e-6
    dict set parts vddsa 0.512e-6
    dict set parts words {0.001e-6 0.002e-6 0.004e-6 0.008e-6 0.016e-6 0.032e-6 0.064e-6 0.128e-6 0.256e-6}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure binary $parts] $want] [meter::rounded $want]
} -result {ok {1.024 0.512 0.511 2.047}}

# Feed IBIAS from VDDSA through 1 kOhm beside its 10 kOhm to VSS, as a running bank does, so the
# pin sits at (1.2 V / 1k - 5 uA) / 1.1 mS = 1.0864 V and VDDSA gives 113.636 uA more
test idle-1.3 {a sink fed from VDDSA counts in VDDSA's part} -body {
    set parts [meter::defaults]
    dict set parts extra {"Rpath VDDSA IBIAS 1k"}
    set got [meter::measure fed_sink $parts]
    set feed [expr {(1.2 - (1.2/1e3 - 5e-6)/(1/1e3 + 1/1e4))/1e3}]
    dict set parts vddsa [expr {1e-6 + $feed}]
    list [meter::check $got [meter::hand_values $parts]] [format %.3f [dict get $got idle_vddsa_ua]]
} -result {ok 114.636}

# Draw 10.1 uA in all, 1 % over the 10 uA row
test idle-1.4 {a sum just over the row's 10 uA reads above it} -body {
    set parts [meter::defaults]
    dict set parts vddsa 5.5e-6
    dict set parts vdd 0.1e-6
    set got [meter::measure just_over $parts]
    list [meter::check $got [meter::hand_values $parts]] [expr {[dict get $got idle_ua] > 10.0}]
} -result {ok 1}

# Control levels

test idle-2.1 {PD at 0.59 V, just below half the supply, passes} -body {
    set parts [meter::defaults]
    dict set parts pd 0.59
    meter::check [meter::measure pd_below_half $parts] [meter::hand_values $parts]
} -result ok

test idle-2.2 {PD at 0.61 V, just above half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pd 0.61
    meter::failure pd_above_half $parts
} -result {1 1 {}}

test idle-2.3 {EN at 0.61 V, just above half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en 0.61
    meter::failure en_above_half $parts
} -result {1 1 {}}

test idle-2.4 {SLEN at 0.61 V, just above half the supply, fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts slen 0.61
    meter::failure slen_above_half $parts
} -result {1 1 {}}

# Settling

# Step a source to 1.2 V at 0.5 ns into 1 MOhm and 1 pF, a 1 us time constant, and draw its
# charging current from VDD: 1.2 uA exp(-1.495 ns / 1 us) at 2 ns, which falls 0.6 nA from 1.5 ns
test idle-3.1 {a slow charge that barely moves in the last 0.5 ns counts as settled} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vstep STEP 0 PWL(0 0 0.5n 0 0.51n 1.2)" "Rslow STEP SLOW 1meg" "Cslow SLOW 0 1p"
        "Gdraw VDD 0 STEP SLOW 1u"}
    set extra [expr {1.2e-6*exp(-1.495e-9/1e-6)}]
    meter::check [meter::measure slow_charge $parts] [meter::hand_values $parts $extra]
} -result ok

# Step the source at 1 ns into 1 MOhm and 1 fF, a 1 ns time constant, so the drawn current falls
# from 0.73 uA at 1.5 ns to 0.44 uA at 2 ns
test idle-3.2 {a current that still moves from 1.5 ns to 2 ns fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Vstep STEP 0 PWL(0 0 1n 0 1.01n 1.2)" "Rfast STEP FAST 1meg" "Cfast FAST 0 1f"
        "Gdraw VDD 0 STEP FAST 1u"}
    meter::failure moving $parts
} -result {1 1 {}}

# Missing and garbled inputs

test idle-4.1 {missing source vdd fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vdd Vspare}
    meter::failure no_vdd_source $parts
} -result {1 1 {}}

test idle-4.2 {missing source vml0 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml0 Vspare0}
    meter::failure no_vml0 $parts
} -result {1 1 {}}

test idle-4.3 {missing PD node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {PD PD_CUT}
    meter::failure no_pd $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test idle-4.4 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN PD 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test idle-4.5 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print idle_ua"]
    meter::figure [meter::run_ngspice [meter::idle_deck truncated $parts]] idle_ua
} -returnCodes error -result {no 'idle_ua =' line in ngspice output}

test idle-4.6 {a figure that is not a number raises an error} -body {
    meter::figure "idle_ua = nan" idle_ua
} -returnCodes error -result {'idle_ua =' is not a number: nan}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
