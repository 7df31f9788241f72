# Compare stack bench meter test

# Run the stack bench's own control block on known resistors, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches stack.control]
    variable bench   [file join $root benches stack.sp]
    variable rundir  [file join $root build tests stack_meter]
    variable supply  1.2
    variable figures {ml_slb_mv ml_sl_mv ml_mv}
    variable switch_on 1e-3
    variable leak    1e9
    variable tol_mv  1e-3
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Write a file into the run folder
# Write a changed copy of the control file and return its path
proc meter::changed_control {name from to} {
    variable control
    set text [slurp $control]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no '$from' in the control file to change"
    }
    return [write_deck $name $changed .control]
}

# Write a copy of the control file cut before a line and return its path
proc meter::cut_control {name before} {
    variable control
    set text [slurp $control]
    set cut [string first $before $text]
    if {$cut < 0} {
        error "no '$before' in the control file to cut at"
    }
    return [write_deck $name "[string range $text 0 [expr {$cut - 1}]]\n.endc" .control]
}

# Take elements from the bench deck verbatim, with their continuation lines
# The known circuit then runs on the bench's own search lines and current timing.
proc meter::bench_lines {names} {
    variable bench
    if {![file isfile $bench]} {
        error "bench not found: $bench"
    }
    set found [dict create]
    set current {}
    foreach line [split [slurp $bench] \n] {
        if {[string match +* $line] && $current ne ""} {
            dict lappend found $current $line
            continue
        }
        set current {}
        set first [string tolower [lindex [split [string trim $line]] 0]]
        foreach name $names {
            if {$first eq [string tolower $name]} {
                set current $first
                dict lappend found $current $line
            }
        }
    }
    set lines {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "no element $name in $bench"
        }
        lappend lines {*}[dict get $found $key]
    }
    return $lines
}

# Format a PWL voltage source from time (ns) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}n $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Read a PWL waveform at a time, in ns
proc meter::pwl_at {points t} {
    set before {}
    foreach {time value} $points {
        if {$t <= $time} {
            if {$before eq ""} {return $value}
            lassign $before t0 v0
            return [expr {$v0 + ($value - $v0)*($t - $t0)/double($time - $t0)}]
        }
        set before [list $time $value]
    }
    return [lindex $points end]
}

# Known circuit

# Default known circuit
# The bench's own SLB, SL and I_BIAS sources drive ML, where a switch that each search line closes
# puts its own resistor to a drift source. The lines fall through half the supply at 10.025 ns and
# 20.025 ns, so the block reads ML at 9.225 ns and 19.225 ns and checks it from 8.425 ns and 18.425 ns.
proc meter::defaults {} {
    dict create \
        i_bias 22e-6 \
        nominal 22e-6 \
        r_slb 2430 \
        r_sl 2430 \
        drift_slb {0 0} \
        drift_sl {0 0} \
        slb {} \
        sl {} \
        current {} \
        rename {} \
        extra {} \
        include {}
}

# Build a stack deck from the parts around the control block
proc meter::stack_deck {name parts} {
    variable supply
    variable control
    variable switch_on
    variable leak
    set lines [list "stack meter test $name" ""]

    # Set the parameters and the supply
    lappend lines ".param vdd=$supply i_bias=[dict get $parts i_bias]"
    if {[dict get $parts nominal] ne ""} {
        lappend lines ".csparam i_bias=[dict get $parts nominal]"
    }
    lappend lines "Vdd VDD 0 {vdd}"

    # Take the search lines and the current from the bench unless a case gives its own
    foreach {part element node} {slb Vslb SLB sl Vsl SL} {
        set points [dict get $parts $part]
        if {$points eq ""} {
            lappend lines {*}[bench_lines $element]
        } else {
            lappend lines [pwl_source $element $node $points]
        }
    }
    set current [dict get $parts current]
    if {$current eq ""} {
        lappend lines {*}[bench_lines Ibias]
    } else {
        set pairs {}
        foreach {time value} $current {lappend pairs "${time}n $value"}
        lappend lines "Ibias 0 FEED PWL([join $pairs { }])"
    }
    lappend lines "Vml FEED ML 0"

    # Close a resistor onto ML under each search line
    lappend lines ".model stack_switch sw vt=0.6 vh=0.05 ron=$switch_on roff=1e12"
    lappend lines "Sslb ML MID_SLB SLB 0 stack_switch" "Rslb MID_SLB DRIFT_SLB [dict get $parts r_slb]"
    lappend lines [pwl_source Vdrift_slb DRIFT_SLB [dict get $parts drift_slb]]
    lappend lines "Ssl ML MID_SL SL 0 stack_switch" "Rsl MID_SL DRIFT_SL [dict get $parts r_sl]"
    lappend lines [pwl_source Vdrift_sl DRIFT_SL [dict get $parts drift_sl]]
    lappend lines "Rleak ML 0 $leak"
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

# Work out ML in mV for one stack at the sample time
# ML = (I + Vd/Rs)/(1/Rs + 1/Rleak), with Rs the resistor and the closed switch.
proc meter::hand_level {parts resistor drift sample} {
    variable switch_on
    variable leak
    set series [expr {[dict get $parts $resistor] + $switch_on}]
    set offset [pwl_at [dict get $parts $drift] $sample]
    set current [dict get $parts i_bias]
    expr {1000.0*($current + $offset/$series)/(1.0/$series + 1.0/$leak)}
}

# Work out the three figures
proc meter::hand_values {parts} {
    set slb [hand_level $parts r_slb drift_slb 9.225]
    set sl [hand_level $parts r_sl drift_sl 19.225]
    dict create ml_slb_mv $slb ml_sl_mv $sl ml_mv [expr {max($slb, $sl)}]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "stack meter: running $name"
    set out [run_ngspice [stack_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, error line, figures of the named kinds printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts kinds} {
    puts "stack meter: running $name, which must fail"
    lassign [attempt [stack_deck $name $parts]] status out
    set printed {}
    foreach kind $kinds {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check named figures against hand values within the tolerance
proc meter::check {got want} {
    variable tol_mv
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {abs($reading - $value) > $tol_mv} {
            lappend bad "$name $reading, want $value"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Levels

test stack-1.1 {equal stacks of 2.43 kOhm read 22 uA times 2.43 kOhm} -body {
    set parts [meter::defaults]
    meter::check [meter::measure equal $parts] [meter::hand_values $parts]
} -result ok

# Expect the design study's hand figure of 53.46 mV
test stack-1.2 {the default hand value is 22 uA times 2.43 kOhm} -body {
    format %.2f [dict get [meter::hand_values [meter::defaults]] ml_mv]
} -result 53.46

test stack-1.3 {the larger SLB stack of 3 kOhm is the ml_mv figure} -body {
    set parts [meter::defaults]
    dict set parts r_slb 3000
    dict set parts r_sl 2000
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure larger_slb $parts] $want] [format %.2f [dict get $want ml_mv]]
} -result {ok 66.00}

test stack-1.4 {the larger SL stack of 3 kOhm is the ml_mv figure} -body {
    set parts [meter::defaults]
    dict set parts r_slb 2000
    dict set parts r_sl 3000
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure larger_sl $parts] $want] [format %.2f [dict get $want ml_mv]]
} -result {ok 66.00}

# Raise the SLB stack's far end by 20 mV at 7.5 ns, after the current starts and before the reading
test stack-1.5 {ML is read late in the search, not as the current starts} -body {
    set parts [meter::defaults]
    dict set parts drift_slb {0 0 7.5 0 7.55 0.02}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure late_reading $parts] $want] [format %.2f [dict get $want ml_slb_mv]]
} -result {ok 73.46}

# Limits of the reading

test stack-2.1 {a current 0.9 % above i_bias is accepted} -body {
    set parts [meter::defaults]
    dict set parts i_bias 22.198e-6
    meter::check [meter::measure current_high_ok $parts] [meter::hand_values $parts]
} -result ok

test stack-2.2 {a current 1.1 % above i_bias fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts i_bias 22.242e-6
    meter::failure current_high $parts $meter::figures
} -result {1 1 {}}

test stack-2.3 {a current 1.1 % below i_bias fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts i_bias 21.758e-6
    meter::failure current_low $parts $meter::figures
} -result {1 1 {}}

# Hold SL at 9.5 % and 10.5 % of the supply while SLB is high, below its switch's threshold
test stack-2.4 {the other search line at 9.5 % of the supply is accepted} -body {
    set parts [meter::defaults]
    dict set parts sl {0 0.114 10.5 0.114 16 0 16.05 1.2 20 1.2 20.05 0}
    meter::check [meter::measure other_low_ok $parts] [meter::hand_values $parts]
} -result ok

test stack-2.5 {the other search line at 10.5 % of the supply fails the SLB stack} -body {
    set parts [meter::defaults]
    dict set parts sl {0 0.126 10.5 0.126 16 0 16.05 1.2 20 1.2 20.05 0}
    meter::failure other_high $parts {ml_slb_mv ml_mv}
} -result {1 1 {}}

# Ramp the SL stack's far end by 0.45 mV and 0.55 mV from 18.425 ns to 19.225 ns
test stack-2.6 {ML moving 0.45 mV in the 0.8 ns before the reading is accepted} -body {
    set parts [meter::defaults]
    dict set parts drift_sl {0 0 18.425 0 19.225 0.00045 20 0.00045}
    meter::check [meter::measure drift_ok $parts] [meter::hand_values $parts]
} -result ok

test stack-2.7 {ML moving 0.55 mV in the 0.8 ns before the reading fails the SL stack} -body {
    set parts [meter::defaults]
    dict set parts drift_sl {0 0 18.425 0 19.225 0.00055 20 0.00055}
    meter::failure drift $parts {ml_sl_mv ml_mv}
} -result {1 1 {}}

# Missing and garbled inputs

test stack-3.1 {missing i_bias parameter fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts nominal {}
    meter::failure no_nominal $parts $meter::figures
} -result {1 1 {}}

test stack-3.2 {missing ML node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {ML ML_CUT}
    meter::failure no_ml $parts $meter::figures
} -result {1 1 {}}

test stack-3.3 {missing SL node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {SL SL_CUT}
    meter::failure no_sl $parts $meter::figures
} -result {1 1 {}}

test stack-3.4 {an SL that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts sl {0 0}
    meter::failure sl_flat $parts $meter::figures
} -result {1 1 {}}

test stack-3.5 {missing current sense source fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vml Vfeed}
    meter::failure no_sense $parts $meter::figures
} -result {1 1 {}}

# End the current at 8.9 ns, inside the 8.425 ns to 9.225 ns check, so that ML falls to 0 V
test stack-3.6 {a current that stops before the reading fails the SLB stack} -body {
    set parts [meter::defaults]
    dict set parts current {0 0 6.5 0 6.55 22e-6 8.9 22e-6 8.95 0 16.5 0 16.55 22e-6 19.5 22e-6 19.55 0}
    meter::failure current_stops $parts {ml_slb_mv ml_mv}
} -result {1 1 {}}

# Leave the SL stack open, as a failed write would, so that the current charges only the leak
test stack-3.7 {a stack that never conducts reads far above the limit} -body {
    set parts [meter::defaults]
    dict set parts extra {".model never_switch sw vt=5 vh=0.05 ron=1m roff=1e12"}
    set deck [meter::stack_deck open_stack $parts]
    set fh [open $deck r]
    set text [read $fh]
    close $fh
    set fh [open $deck w]
    puts $fh [string map {"SL 0 stack_switch" "SL 0 never_switch"} $text]
    close $fh
    lassign [meter::attempt $deck] status out
    expr {[meter::figure $out ml_mv] > 1000}
} -result 1

test stack-3.8 {control block with a garbled transient fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_tran "tran 10p 20.5n 0 20p" "tran 10p"]
    meter::failure garbled_tran $parts $meter::figures
} -result {1 1 {}}

test stack-3.9 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "* Print each stack and the larger"]
    meter::figure [meter::run_ngspice [meter::stack_deck truncated $parts]] ml_mv
} -returnCodes error -result {no 'ml_mv =' line in ngspice output}

test stack-3.10 {a figure that is not a number raises an error} -body {
    meter::figure "ml_mv = nan" ml_mv
} -returnCodes error -result {'ml_mv =' is not a number: nan}

test stack-3.11 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

test stack-3.12 {a missing bench element raises an error} -body {
    meter::bench_lines Vno_such_source
} -returnCodes error -match glob -result {no element Vno_such_source in *stack.sp}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
