# Search-line slew bench meter test

# Run the slew bench's own control block on known RC lines, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches slew.control]
    variable bench   [file join $root benches slew.sp]
    variable rundir  [file join $root build tests slew_meter]
    variable supply  1.2
    variable lines   {sl0 slb0 sl15 slb15}
    variable figures {sl_rise_ps sl_fall_ps}
    variable switch_on 1e-3
    variable rel_tol 0.01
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
# The known lines then switch on the bench's own key step.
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

# Format a PWL voltage source from time (ps) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Known circuit

# Default known circuit
# Each line is an RC: a switch that the key step closes pulls it through R up to a top level, and
# another pulls it through R down to a bottom level, on C. SL goes up when STEP rises at 1.4 ns and
# SLB when it falls at 2.4 ns. A line given as pwl is a voltage source instead.
proc meter::defaults {} {
    variable supply
    set line [dict create kind rc up 1000 down 1000 cap 20e-15 top $supply bottom 0]
    dict create sl0 $line slb0 $line sl15 $line slb15 $line rename {} include {}
}

# Build a slew deck from the parts around the control block
proc meter::slew_deck {name parts} {
    variable supply
    variable control
    variable lines
    variable switch_on
    set netlist [list "slew meter test $name" "" ".param vdd=$supply"]
    lappend netlist {*}[bench_lines {Vdd Vstep}]

    # Place the known lines inside Xdut, as the array's SL and SLB nets
    lappend netlist ".model high_switch sw vt=0.6 vh=0 ron=$switch_on roff=1e12"
    lappend netlist ".model low_switch sw vt=-0.6 vh=0 ron=$switch_on roff=1e12"
    set body [list ".subckt known_lines STEP VDD"]
    foreach line $lines {
        set spec [dict get $parts $line]
        if {[dict get $spec kind] eq "pwl"} {
            lappend body [pwl_source V$line $line [dict get $spec points]]
            continue
        }

        # Close the pull-up while the line's key sense is high
        # A low_switch sees minus STEP, so it closes while STEP is low.
        set up high_switch
        set down low_switch
        set up_control "STEP 0"
        set down_control "0 STEP"
        if {[string match slb* $line]} {
            set up low_switch
            set down high_switch
            set up_control "0 STEP"
            set down_control "STEP 0"
        }
        lappend body "Vtop_$line TOP_$line 0 [dict get $spec top]"
        lappend body "Vbottom_$line BOTTOM_$line 0 [dict get $spec bottom]"
        lappend body "Sup_$line TOP_$line UP_$line $up_control $up"
        lappend body "Rup_$line UP_$line $line [dict get $spec up]"
        lappend body "Sdown_$line BOTTOM_$line DOWN_$line $down_control $down"
        lappend body "Rdown_$line DOWN_$line $line [dict get $spec down]"
        lappend body "Cline_$line $line 0 [dict get $spec cap]"
    }
    lappend body ".ends known_lines"

    # Rename nodes that a case leaves out
    foreach line $body {
        foreach {from to} [dict get $parts rename] {
            set line [regsub -all -nocase "\\m$from\\M" $line $to]
        }
        lappend netlist $line
    }
    lappend netlist "Xdut STEP VDD known_lines"

    # Add the measurements
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist "" ".include $include" "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Hand values

# Work out one line's 10-90 % rise and fall in ps
# v = V_end + (V_start - V_end) exp(-t/(R C)), so a rise from 0.1 VDD to 0.9 VDD towards a top
# level takes R C ln((top - 0.1 VDD)/(top - 0.9 VDD)), which is 2.197 R C for a full swing.
proc meter::line_edges {spec} {
    variable supply
    variable switch_on
    set low [expr {0.1*$supply}]
    set high [expr {0.9*$supply}]
    if {[dict get $spec kind] eq "pwl"} {
        return [dict get $spec edges]
    }
    set top [dict get $spec top]
    set bottom [dict get $spec bottom]
    set cap [dict get $spec cap]
    set rise_tau [expr {([dict get $spec up] + $switch_on)*$cap}]
    set fall_tau [expr {([dict get $spec down] + $switch_on)*$cap}]
    set rise [expr {1e12*$rise_tau*log(($top - $low)/($top - $high))}]
    set fall [expr {1e12*$fall_tau*log(($high - $bottom)/($low - $bottom))}]
    list $rise $fall
}

# Work out the two figures, the slowest of the four lines
proc meter::hand_values {parts} {
    variable lines
    set rises {}
    set falls {}
    foreach line $lines {
        lassign [line_edges [dict get $parts $line]] rise fall
        lappend rises $rise
        lappend falls $fall
    }
    dict create sl_rise_ps [tcl::mathfunc::max {*}$rises] sl_fall_ps [tcl::mathfunc::max {*}$falls]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "slew meter: running $name"
    set out [run_ngspice [slew_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, error line, figures of the named kinds printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts kinds} {
    puts "slew meter: running $name, which must fail"
    lassign [attempt [slew_deck $name $parts]] status out
    set printed {}
    foreach kind $kinds {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check named figures within 1 % of their hand values
proc meter::check {got want} {
    variable rel_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {abs($reading - $value) > $rel_tol*abs($value)} {
            lappend bad "$name [format %.4g $reading], want [format %.4g $value]"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Set one field of one line
proc meter::with {parts line field value} {
    dict set parts $line $field $value
    return $parts
}

# Edges

test slew-1.1 {four equal lines of 20 ps read 2.197 R C both ways} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure equal $parts] $want] \
        [format %.2f [dict get $want sl_rise_ps]] [format %.2f [dict get $want sl_fall_ps]]
} -result {ok 43.94 43.94}

# Give the first line, SL0, the slowest rise and the last, SLB15, the slowest fall
test slew-1.2 {the slowest rise on SL0 and fall on SLB15 are the figures} -body {
    set parts [meter::defaults]
    set parts [meter::with $parts sl0 up 1500]
    set parts [meter::with $parts slb15 down 1300]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure rise_first $parts] $want] \
        [format %.2f [dict get $want sl_rise_ps]] [format %.2f [dict get $want sl_fall_ps]]
} -result {ok 65.92 57.13}

# Swap them: SLB15 has the slowest rise, when the key falls, and SL0 the slowest fall
test slew-1.3 {the slowest rise on SLB15 and fall on SL0 are the figures} -body {
    set parts [meter::defaults]
    set parts [meter::with $parts slb15 up 1500]
    set parts [meter::with $parts sl0 down 1300]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure rise_last $parts] $want] \
        [format %.2f [dict get $want sl_rise_ps]] [format %.2f [dict get $want sl_fall_ps]]
} -result {ok 65.92 57.13}

test slew-1.4 {the slowest edges on the middle lines SLB0 and SL15 are the figures} -body {
    set parts [meter::defaults]
    set parts [meter::with $parts slb0 up 1200]
    set parts [meter::with $parts sl15 down 1400]
    meter::check [meter::measure middle_lines $parts] [meter::hand_values $parts]
} -result ok

# Ramp SL15 over 100 ps each way after a 0.4 V glitch at 0.6 ns, and dip SLB15 to 0.8 V at 0.6 ns,
# so a meter that times from the first crossing reads about 800 ps
test slew-1.5 {a glitch before an edge does not stretch it} -body {
    set parts [meter::defaults]
    dict set parts sl15 {kind pwl points {0 0 600 0 610 0.4 700 0.4 710 0 1410 0 1510 1.2 2410 1.2
        2510 0} edges {80 80}}
    dict set parts slb15 {kind pwl points {0 1.2 600 1.2 610 0.8 700 0.8 710 1.2 1410 1.2 1510 0
        2410 0 2510 1.2} edges {80 80}}
    meter::check [meter::measure glitch $parts] {sl_rise_ps 80 sl_fall_ps 80}
} -result ok

test slew-1.6 {a control block with the 10 % and 90 % levels swapped fails} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control swapped_levels \
        "let level_low = 0.1*supply\nlet level_high = 0.9*supply" \
        "let level_low = 0.9*supply\nlet level_high = 0.1*supply"]
    meter::failure swapped_levels $parts $meter::figures
} -result {1 1 {}}

# Limits

# Pull SL15 up to 90.5 % of the supply, so its rise is R C ln(161)
# Halve its pull-down, so that its fall, which crosses 90 % within the first time step after the
# ideal switch flips and so reads about 2 % slower than the exponential, sets no figure.
test slew-2.1 {a line that rises to 90.5 % of the supply is timed} -body {
    set parts [meter::with [meter::defaults] sl15 top 1.086]
    set parts [meter::with $parts sl15 down 500]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure top_ok $parts] $want] [format %.2f [dict get $want sl_rise_ps]]
} -result {ok 101.63}

test slew-2.2 {a line that rises to 89.5 % of the supply fails with no figure} -body {
    set parts [meter::with [meter::defaults] sl15 top 1.074]
    meter::failure top_short $parts $meter::figures
} -result {1 1 {}}

# Halve the pull-up of SLB0 for the same reason
test slew-2.3 {a line that falls to 9.5 % of the supply is timed} -body {
    set parts [meter::with [meter::defaults] slb0 bottom 0.114]
    set parts [meter::with $parts slb0 up 500]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure bottom_ok $parts] $want] [format %.2f [dict get $want sl_fall_ps]]
} -result {ok 101.63}

test slew-2.4 {a line that falls to 10.5 % of the supply fails with no figure} -body {
    set parts [meter::with [meter::defaults] slb0 bottom 0.126]
    meter::failure bottom_short $parts $meter::figures
} -result {1 1 {}}

# Missing and garbled inputs

test slew-3.1 {missing SL15 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {sl15 sl15_cut}
    meter::failure no_sl15 $parts $meter::figures
} -result {1 1 {}}

test slew-3.2 {missing supply node fails with no figure} -body {
    set parts [meter::defaults]
    set deck [meter::slew_deck no_supply_deck $parts]
    set text [string map {"Vdd VDD 0 {vdd}" "Vdd VSUPPLY 0 {vdd}" "Xdut STEP VDD" "Xdut STEP VSUPPLY"} \
        [meter::slurp $deck]]
    set deck [meter::write_deck no_supply $text]
    lassign [meter::attempt $deck] status out
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] [regexp -line {^\s*sl_} $out]
} -result {1 1 0}

test slew-3.3 {a line that never falls fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts sl0 {kind pwl points {0 0 1410 0 1460 1.2} edges {40 0}}
    meter::failure never_falls $parts $meter::figures
} -result {1 1 {}}

test slew-3.4 {a line that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts slb0 {kind pwl points {0 1.2 1410 1.2 1460 0} edges {0 40}}
    meter::failure never_rises $parts $meter::figures
} -result {1 1 {}}

test slew-3.5 {control block with a garbled transient fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_tran "tran 1p 3.2n 0 5p" "tran 1p"]
    meter::failure garbled_tran $parts $meter::figures
} -result {1 1 {}}

test slew-3.6 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "* Print the slowest edges"]
    meter::figure [meter::run_ngspice [meter::slew_deck truncated $parts]] sl_rise_ps
} -returnCodes error -result {no 'sl_rise_ps =' line in ngspice output}

test slew-3.7 {a figure that is not a number raises an error} -body {
    meter::figure "sl_fall_ps = 0x30" sl_fall_ps
} -returnCodes error -result {'sl_fall_ps =' is not a number: 0x30}

test slew-3.8 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

test slew-3.9 {a missing bench element raises an error} -body {
    meter::bench_lines Vno_such_source
} -returnCodes error -match glob -result {no element Vno_such_source in *slew.sp}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
