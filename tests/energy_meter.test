# Energy bench meter test

# Run the energy bench's own control block on known loads, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches energy.control]
    variable bench   [file join $root benches energy_af.sp]
    variable rundir  [file join $root build tests energy_meter]
    variable supply  1.2
    variable figures [list ratio_k1 sense_time_ns energy_k1_fj reference_energy_fj reference_runs \
        reference_ibias_ua active_wrong_matches reference_wrong_matches]
    variable energy_tol 1e-3
    variable floor_fj   1e-3
    variable time_tol   1e-4
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Take a deck's control block verbatim
# Write a file into the run folder
# Write a changed copy of the control file and return its path
# Copy the whole file with its heading, since ngspice misreads an included file that opens with .control.
proc meter::changed_control {name from to} {
    variable control
    extract_control $control
    set text [slurp $control]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no '$from' in the control file to change"
    }
    return [write_deck $name $changed .control]
}

# Known loads

# Format a PWL voltage source from time (ps) and value pairs
# A time in braces is an expression in seconds, which ngspice works out again after each alterparam.
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        if {[string match "\{*" $time]} {
            lappend pairs "$time $value"
        } else {
            lappend pairs "${time}p $value"
        }
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Default known circuit
# EN rises 300-310 ps and falls 2.80-2.81 ns, so the block integrates from 305 ps to 3105 ps.
# Each load is {C R plate}: C hangs from the pin through R, and its far plate falls from VDD to 0
# from 310 ps to 810 ps for EN, so the pin's own source charges C to VDD. A C of 0 means no load.
# The reference's sense time is offset + charge/ibias_ref after EN, so one rescale lands on the
# active sense time when the offset is 0. MLSO0 to MLSO6 of both blocks stay low and both MLSO7
# rise, as the expected vector says, so the block samples no wrong match at 2705 ps.
proc meter::defaults {} {
    variable supply
    set v $supply
    set parts [dict create \
        expected {0 0 0 0 0 0 0 1} \
        en [list 0 0 300 0 310 $v 2800 $v 2810 0] \
        mlso7 [list 0 0 800 0 810 $v] \
        ibias_ref 14e-6 \
        offset 0 \
        charge 9.8e-15 \
        csparam 1 \
        rename {} \
        extra {} \
        include {}]
    set words {10e-15 20e-15 30e-15 40e-15 50e-15 60e-15 70e-15}
    for {set word 0} {$word < 7} {incr word} {
        dict set parts load vml$word [list [list [lindex $words $word] 100 EN]]
        dict set parts load vml_ref$word [list [list 25e-15 100 EN]]
        dict set parts mlso$word {0 0}
        dict set parts ref_mlso$word {0 0}
    }
    dict set parts load vml7 [list [list 500e-15 100 EN]]
    dict set parts load vml8 [list [list 160e-15 100 EN]]
    dict set parts load vsa [list [list 80e-15 100 EN]]
    dict set parts load vml_ref7 [list [list 300e-15 100 EN]]
    dict set parts load vml_ref8 [list [list 80e-15 100 EN]]
    dict set parts load vsa_ref [list [list 40e-15 100 EN]]
    return $parts
}

# Name the pin a source supplies
proc meter::pin_of {source} {
    string map {vml_ref VDDML_REF vsa_ref VDDSA_REF vml VDDML vsa VDDSA} $source
}

# Build an energy deck from the parts around the control block
proc meter::energy_deck {name parts} {
    variable supply
    variable control
    set v $supply
    set lines [list "energy meter test $name" ""]

    # Add the supply, the enable and the far plates
    # Pull the plates down over 500 ps rather than switch the loads on, since a current step or a
    # 50 ps edge inside the 20 ps steps costs the integral 0.25 %, a 500 ps ramp 0.003 %.
    lappend lines "Vdd VDD 0 $v"
    lappend lines [pwl_source Ven EN [dict get $parts en]]
    lappend lines [pwl_source Vplate_en PLATE_EN [list 0 $v 310 $v 810 0]]
    lappend lines [pwl_source Vplate_early PLATE_EARLY [list 0 $v 50 $v 100 0]]
    lappend lines [pwl_source Vplate_late PLATE_LATE [list 0 $v 3130 $v 3180 0]]

    # Supply every counted pin and hang its loads on it
    set sources {vsa vsa_ref}
    for {set word 0} {$word <= 8} {incr word} {
        lappend sources vml$word vml_ref$word
    }
    foreach source $sources {
        set pin [pin_of $source]
        lappend lines "$source $pin 0 $v"
        set index 0
        foreach load [dict get $parts load $source] {
            lassign $load capacitance resistance plate
            if {$capacitance eq "0"} continue
            set tag ${source}_$index
            lappend lines "R$tag $pin Y$tag $resistance" "C$tag Y$tag PLATE_$plate $capacitance"
            incr index
        }
    }

    # Drive the outputs of both blocks
    # Start the reference's 10 ps edge 5 ps early, so its half-supply crossing is at the set time.
    for {set word 0} {$word < 7} {incr word} {
        lappend lines [pwl_source Vmlso$word MLSO$word [dict get $parts mlso$word]]
        lappend lines [pwl_source Vref_mlso$word REF_MLSO$word [dict get $parts ref_mlso$word]]
    }
    lappend lines [pwl_source Vmlso7 MLSO7 [dict get $parts mlso7]]
    lappend lines ".param ibias_ref=[dict get $parts ibias_ref]"
    lappend lines ".param reference_start={305p - 5p + [dict get $parts offset] + [dict get $parts charge]/ibias_ref}"
    lappend lines "Vref_mlso7 REF_MLSO7 0 PWL(0 0 {reference_start} 0 {reference_start + 10p} $v)"
    if {[dict get $parts csparam]} {
        lappend lines ".csparam ibias_ref_start={ibias_ref}"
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

    # Make the pattern's expected vector, then the measurements
    set expected [dict get $parts expected]
    if {$expected ne ""} {
        lappend netlist "" ".control" "compose expected values $expected" ".endc"
    }
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist "" ".include $include" "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Grow the reference word loads with charge/ibias_ref
# Write C as base + slope*charge/ibias_ref, so the reference energy is linear in its sense time.
proc meter::sloped_reference {parts base slope} {
    set charge [dict get $parts charge]
    for {set word 0} {$word < 7} {incr word} {
        dict set parts load vml_ref$word [list [list "{$base + $slope*$charge/ibias_ref}" 100 EN]]
    }
    dict set parts base $base
    dict set parts slope $slope
    return $parts
}

# Make an output that goes wrong in some runs only
# Cross half supply at the 2705 ps sample plus slope*(ibias_ref - threshold), so the output is
# high at the sample in the runs below the threshold current for a positive slope, above it for a
# negative one.
proc meter::tripping_output {threshold slope} {
    variable supply
    set start "2700p + $slope*(ibias_ref - $threshold)"
    list 0 0 "{$start}" 0 "{$start + 10p}" $supply
}

# Hand values

# Work out the energy of one block from its loads charged at EN, in J
# E = VDD^2 (sum of C over words 0 to 6 / 7 + C of VDDSA / 8 + C of VDDML8 / 8), word 7 not counted;
# each pin's source delivers Q = C VDD, so its energy is VDD Q = C VDD^2.
proc meter::block_energy {parts prefix sense_amp {sense_time {}}} {
    variable supply
    set total 0.0
    for {set word 0} {$word <= 8} {incr word} {
        set weight [expr {$word < 7 ? 1.0/7 : ($word == 8 ? 1.0/8 : 0.0)}]
        foreach load [dict get $parts load $prefix$word] {
            set total [expr {$total + $weight*[load_capacitance $parts $load $sense_time]}]
        }
    }
    foreach load [dict get $parts load $sense_amp] {
        set total [expr {$total + [load_capacitance $parts $load $sense_time]/8.0}]
    }
    expr {$total*$supply*$supply}
}

# Read a load's capacitance, at the reference's sense time for a sloped load
proc meter::load_capacitance {parts load sense_time} {
    lassign $load capacitance resistance plate
    if {$plate ne "EN"} {return 0.0}
    if {[string match "\{*" $capacitance]} {
        set base [dict get $parts base]
        set slope [dict get $parts slope]
        return [expr {$base + $slope*($sense_time - [dict get $parts offset])}]
    }
    return [expr {double($capacitance)}]
}

# Find the reference sense times of the runs the rescaling takes
# Stop within 1 % or after three runs; scale ibias_ref by reference_time/active_time after the
# first run, then step along the secant of the last two runs.
proc meter::reference_runs {parts active_time} {
    variable last_current
    set current [dict get $parts ibias_ref]
    set times {}
    set currents {}
    for {set run 1} {$run <= 3} {incr run} {
        set last_current $current
        set reference_time [expr {[dict get $parts offset] + [dict get $parts charge]/$current}]
        lappend times $reference_time
        lappend currents $current
        if {abs($reference_time - $active_time)/$active_time < 0.01} break
        set next [expr {$current*$reference_time/$active_time}]
        if {$run > 1} {
            set previous_time [lindex $times end-1]
            set previous_current [lindex $currents end-1]
            if {abs($reference_time - $previous_time) > 1e-15} {
                set next [expr {$current + ($current - $previous_current)*
                    ($active_time - $reference_time)/($reference_time - $previous_time)}]
            }
        }
        set current $next
    }
    return $times
}

# Work out all five figures
# With a reference energy linear in its sense time, interpolating to the active sense time gives
# the energy at that time exactly; a single run keeps the energy at its own sense time.
proc meter::hand_values {parts} {
    # Take the active sense time from the middle of MLSO7's last edge, which rises
    set points [dict get $parts mlso7]
    set active_time [expr {([lindex $points end-1] + [lindex $points end-3])/2.0 - 305}]
    set active_time [expr {$active_time*1e-12}]

    # Pick the sense time the reference energy is read at
    variable last_current
    set times [reference_runs $parts $active_time]
    set at $active_time
    if {[llength $times] == 1} {set at [lindex $times 0]}

    # Sum both blocks
    set active [block_energy $parts vml vsa]
    set reference [block_energy $parts vml_ref vsa_ref $at]
    dict create ratio_k1 [expr {$active/$reference}] sense_time_ns [expr {$active_time*1e9}] \
        energy_k1_fj [expr {$active*1e15}] reference_energy_fj [expr {$reference*1e15}] \
        reference_runs [llength $times] reference_ibias_ua [expr {$last_current*1e6}]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    set out [run_ngspice [energy_deck $name $parts]]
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
    lassign [attempt [energy_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check figures against hand values
# Take energies and the ratio within 0.1 % (with a 0.001 fJ floor), times within 0.1 ps, runs exactly.
# Take the last reference current within 1e-5, since the block carries it as a six-digit string.
proc meter::check {got want} {
    variable energy_tol
    variable floor_fj
    variable time_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        switch -- $name {
            reference_runs {set ok [expr {$reading == $value}]}
            reference_ibias_ua {set ok [expr {abs($reading - $value) <= 1e-5*abs($value)}]}
            sense_time_ns {set ok [expr {abs($reading - $value) <= $time_tol}]}
            default {set ok [expr {abs($reading - $value) <= max($energy_tol*abs($value), $floor_fj)}]}
        }
        if {!$ok} {lappend bad "$name $reading, want $value"}
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Measure and check in one step
proc meter::verify {name parts} {
    check [measure $name $parts] [hand_values $parts]
}

# Measure the wrong-match counts of both blocks and the reference runs they come from
proc meter::wrong_matches {name parts} {
    set got [measure $name $parts]
    list active [format %g [dict get $got active_wrong_matches]] \
        reference [format %g [dict get $got reference_wrong_matches]] \
        runs [format %g [dict get $got reference_runs]]
}

# Tool and wiring

test meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test meter-0.2 {bench includes the pattern, the timing and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {energy_pattern.inc energy_timing.inc energy.control}

test meter-0.3 {bench starts the reference current from its own parameter} -body {
    regexp -all -inline -nocase -line {^\s*\.csparam\s+.*$} [meter::slurp $meter::bench]
} -result {{.csparam ibias_ref_start={ibias_ref}}}

test meter-0.4 {control block runs a 3.2 ns transient after each rescale} -body {
    set text [meter::extract_control $meter::control]
    list [regexp -all -inline -nocase -line {^\s*tran\s+.*$} $text] \
        [regexp -nocase {alterparam ibias_ref = \$current\s+reset\s+tran} $text]
} -result {{{  tran 20p 3.2n 0 20p}} 1}

test meter-0.5 {default known deck runs clean and prints every figure} -body {
    expr {[dict keys [meter::measure default [meter::defaults]]] eq $meter::figures}
} -result 1

test meter-0.6 {bench's pattern expects words 0 to 6 low and word 7 high} -body {
    set pattern [file join $meter::root benches energy_pattern.inc]
    regexp -all -inline -line {^\s*compose\s+expected\s+.*$} [meter::slurp $pattern]
} -result {{compose expected values 0 0 0 0 0 0 0 1}}

# Energy against C V^2

# Expect 1.44 (40 + 80/8 + 160/8) fF = 100.8 fJ against 1.44 (25 + 40/8 + 80/8) fF = 57.6 fJ
test meter-1.1 {default loads read C V^2 in both blocks} -body {
    set parts [meter::defaults]
    list [meter::verify loads $parts] [format %.3f [dict get [meter::hand_values $parts] ratio_k1]]
} -result {ok 1.750}

# Leave only the sense-amplifier loads, 80 fF and 40 fF, so each block reads C V^2/8
test meter-1.2 {VDDSA counts one eighth in both blocks} -body {
    set parts [meter::defaults]
    foreach source {vml0 vml1 vml2 vml3 vml4 vml5 vml6 vml7 vml8
            vml_ref0 vml_ref1 vml_ref2 vml_ref3 vml_ref4 vml_ref5 vml_ref6 vml_ref7 vml_ref8} {
        dict set parts load $source {}
    }
    set want [meter::hand_values $parts]
    list [meter::verify sense_amp_only $parts] [format %.2f [dict get $want energy_k1_fj]] \
        [format %.2f [dict get $want reference_energy_fj]]
} -result {ok 14.40 7.20}

# Leave only the dummy-word loads, 160 fF and 80 fF
test meter-1.3 {VDDML8 counts one eighth in both blocks} -body {
    set parts [meter::defaults]
    foreach source {vml0 vml1 vml2 vml3 vml4 vml5 vml6 vml7 vsa
            vml_ref0 vml_ref1 vml_ref2 vml_ref3 vml_ref4 vml_ref5 vml_ref6 vml_ref7 vsa_ref} {
        dict set parts load $source {}
    }
    set want [meter::hand_values $parts]
    list [meter::verify dummy_only $parts] [format %.2f [dict get $want energy_k1_fj]] \
        [format %.2f [dict get $want reference_energy_fj]]
} -result {ok 28.80 14.40}

# Leave word 7's 500 fF on the active block, which the block must not count
test meter-1.4 {VDDML7 of the k = 0 word is not counted} -body {
    set parts [meter::defaults]
    foreach source {vml0 vml1 vml2 vml3 vml4 vml5 vml6 vml8 vsa} {
        dict set parts load $source {}
    }
    set want [meter::hand_values $parts]
    list [meter::verify word_seven_only $parts] [dict get $want energy_k1_fj]
} -result {ok 0.0}

# Put all 280 fF of word charge on word 0, so the mean over seven words is still 40 fF
test meter-1.5 {words 0 to 6 count as their mean} -body {
    set parts [meter::defaults]
    dict set parts load vml0 [list [list 280e-15 100 EN]]
    foreach word {1 2 3 4 5 6} {
        dict set parts load vml$word {}
    }
    set want [meter::hand_values $parts]
    list [meter::verify one_word $parts] [format %.2f [dict get $want energy_k1_fj]]
} -result {ok 100.80}

# Expect 201.6 fJ and a ratio of 3.5
test meter-1.6 {doubled active loads double the energy and the ratio} -body {
    set parts [meter::defaults]
    foreach source {vml0 vml1 vml2 vml3 vml4 vml5 vml6 vml7 vml8 vsa} {
        set loads [lmap load [dict get $parts load $source] {
            lreplace $load 0 0 [expr {2*[lindex $load 0]}]
        }]
        dict set parts load $source $loads
    }
    set want [meter::hand_values $parts]
    list [meter::verify doubled $parts] [format %.3f [dict get $want ratio_k1]]
} -result {ok 3.500}

# Hang 50 fF through 100 Ohm charged from 50 ps, settled long before EN, and 50 fF charged
# from 3.13 ns, after the window ends at 3.105 ns, on word 3, the reference's word 3 and VDDSA
test meter-1.7 {charge drawn before EN and after the window is not counted} -body {
    set parts [meter::defaults]
    foreach source {vml3 vml_ref3 vsa} {
        set loads [dict get $parts load $source]
        dict set parts load $source [linsert $loads end {50e-15 100 EARLY} {50e-15 100 LATE}]
    }
    meter::verify outside_window $parts
} -result ok

# Sense time

# Drop MLSO7 at 400 ps before its rise at 805 ps, so a meter that takes the first crossing reads 95 ps
test meter-2.1 {the sense time is MLSO7 rising, not falling} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso7 [list 0 $v 395 $v 405 0 800 0 810 $v]
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify falling_first $parts] [format %.3f [dict get $want sense_time_ns]]
} -result {ok 0.500}

# Move the active edge to 905 ps, so the reference follows from 700 ps to 600 ps and its sloped
# words grow to 70 fF, 1.44 (70 + 15) fF = 122.4 fJ
test meter-2.2 {a later active edge reads 0.6 ns and moves the reference with it} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso7 [list 0 0 900 0 910 $v]
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify later_edge $parts] [format %.3f [dict get $want sense_time_ns]] \
        [format %.2f [dict get $want reference_energy_fj]]
} -result {ok 0.600 122.40}

# Rescaling and interpolation

# Start the reference at 700 ps; one rescale to 19.6 uA brings it to 500 ps exactly, where its
# sloped words hold 10 fF + 1e-4 F/s * 500 ps = 60 fF, so 1.44 (60 + 5 + 10) fF = 108 fJ
test meter-3.1 {one rescale lands the reference on the active sense time} -body {
    set parts [meter::sloped_reference [meter::defaults] 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify rescaled $parts] [dict get $want reference_runs] \
        [format %.2f [dict get $want reference_energy_fj]]
} -result {ok 2 108.00}

# Offset the reference by 200 ps, so the rescale runs 900, 588.9 and 545.1 ps and stops at three;
# the energy is linear in the sense time, so the interpolation reads its value at 500 ps exactly,
# 1.44 (10 + 1e-4 F/s * 300 ps + 15) fF = 79.2 fJ
test meter-3.2 {three runs interpolate the reference energy to the active sense time} -body {
    set parts [meter::defaults]
    dict set parts offset 200e-12
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify interpolated $parts] [dict get $want reference_runs] \
        [format %.2f [dict get $want reference_energy_fj]]
} -result {ok 3 79.20}

# Start the reference 0.9 % late, inside the 1 % limit, so it runs once and keeps its own energy
test meter-3.3 {a reference 0.9 % from the active sense time runs once} -body {
    set parts [meter::defaults]
    dict set parts charge [expr {1.009*500e-12*14e-6}]
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify limit_inside $parts] [dict get $want reference_runs]
} -result {ok 1}

test meter-3.4 {a reference 1.1 % from the active sense time runs twice} -body {
    set parts [meter::defaults]
    dict set parts charge [expr {1.011*500e-12*14e-6}]
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify limit_outside $parts] [dict get $want reference_runs]
} -result {ok 2}

# Start the reference early instead, so the rescale must lower ibias_ref
test meter-3.5 {a reference faster than the active block is slowed to it} -body {
    set parts [meter::defaults]
    dict set parts charge [expr {0.6*500e-12*14e-6}]
    set parts [meter::sloped_reference $parts 10e-15 1e-4]
    set want [meter::hand_values $parts]
    list [meter::verify reference_early $parts] [dict get $want reference_runs]
} -result {ok 2}

# Missing and garbled inputs

test meter-4.1 {missing .csparam ibias_ref_start fails with no figure} -body {
    set parts [meter::sloped_reference [meter::defaults] 10e-15 1e-4]
    dict set parts csparam 0
    meter::failure no_csparam $parts
} -result {1 1 {}}

# Load the reference's word 3 with 60 fF, so word 2's stale 25 fF would read wrong
test meter-4.2 {missing source vml_ref3 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts load vml_ref3 [list [list 60e-15 100 EN]]
    dict set parts rename {vml_ref3 vspare_ref3}
    meter::failure no_vml_ref3 $parts
} -result {1 1 {}}

test meter-4.3 {missing source vsa fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {vsa vspare_sa}
    meter::failure no_vsa $parts
} -result {1 1 {}}

test meter-4.4 {missing node REF_MLSO7 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {REF_MLSO7 REF_MLSO7_CUT}
    meter::failure no_ref_mlso7 $parts
} -result {1 1 {}}

test meter-4.5 {MLSO7 that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts mlso7 {0 0}
    meter::failure no_active_edge $parts
} -result {1 1 {}}

test meter-4.6 {EN that never falls fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en [list 0 0 300 0 310 $meter::supply]
    meter::failure no_enable_fall $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test meter-4.7 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN EN 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

# Misspell the parameter, so alterparam changes nothing
test meter-4.8 {control block that alters a missing parameter fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_alter "alterparam ibias_ref" "alterparam ibias_rf"]
    meter::failure garbled_alter $parts
} -result {1 1 {}}

test meter-4.9 {control block cut short fails its measurement} -body {
    set short [meter::cut_control truncated "print ratio_k1"]
    set parts [meter::defaults]
    dict set parts include $short
    meter::figure [meter::run_ngspice [meter::energy_deck truncated $parts]] ratio_k1
} -returnCodes error -result {no 'ratio_k1 =' line in ngspice output}

test meter-4.10 {a figure that is not a number raises an error} -body {
    meter::figure "ratio_k1 = inf" ratio_k1
} -returnCodes error -result {'ratio_k1 =' is not a number: inf}

test meter-4.11 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

test meter-4.12 {missing node REF_MLSO3 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {REF_MLSO3 REF_MLSO3_CUT}
    meter::failure no_ref_mlso3 $parts
} -result {1 1 {}}

test meter-4.13 {missing expected vector fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts expected {}
    meter::failure no_expected $parts
} -result {1 1 {}}

# Leave word 7 out of the vector, so expected[7] does not exist
test meter-4.14 {expected vector of seven words fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts expected {0 0 0 0 0 0 0}
    meter::failure short_expected $parts
} -result {1 1 {}}

# Wrong matches

# Keep every output right at the 2705 ps sample, 100 ps before EN falls through half supply
test meter-5.1 {default outputs count no wrong match in either block} -body {
    meter::wrong_matches right_outputs [meter::defaults]
} -result {active 0 reference 0 runs 2}

# Raise the reference's k = 1 word 2 at 1 ns, so a meter that swaps the blocks reads it as active
test meter-5.2 {a reference k = 1 output that rises counts in the reference block only} -body {
    set parts [meter::defaults]
    dict set parts ref_mlso2 [list 0 0 1000 0 1010 $meter::supply]
    meter::wrong_matches reference_trip $parts
} -result {active 0 reference 1 runs 2}

test meter-5.3 {an active k = 1 output that rises counts in the active block only} -body {
    set parts [meter::defaults]
    dict set parts mlso4 [list 0 0 1000 0 1010 $meter::supply]
    meter::wrong_matches active_trip $parts
} -result {active 1 reference 0 runs 2}

# Drop MLSO7 at 2 ns, after it has set the sense time at 805 ps
test meter-5.4 {a k = 0 output that falls before the sample counts} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso7 [list 0 0 800 0 810 $v 2000 $v 2010 0]
    meter::wrong_matches active_drop $parts
} -result {active 1 reference 0 runs 2}

# Expect word 3 to match too, with every output as in the default circuit
test meter-5.5 {the expected vector comes from the pattern} -body {
    set parts [meter::defaults]
    dict set parts expected {0 0 0 1 0 0 0 1}
    meter::wrong_matches word_three_expected $parts
} -result {active 1 reference 1 runs 2}

# Cross half supply at 2655 ps on word 3 of both blocks
test meter-5.6 {an output wrong 50 ps before the sample counts} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso3 [list 0 0 2650 0 2660 $v]
    dict set parts ref_mlso3 [list 0 0 2650 0 2660 $v]
    meter::wrong_matches before_sample $parts
} -result {active 1 reference 1 runs 2}

# Cross half supply at 2755 ps, still before EN falls
test meter-5.7 {an output wrong 50 ps after the sample does not count} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso3 [list 0 0 2750 0 2760 $v]
    dict set parts ref_mlso3 [list 0 0 2750 0 2760 $v]
    meter::wrong_matches after_sample $parts
} -result {active 0 reference 0 runs 2}

# Run at 14 uA, then 19.6 uA; trip reference word 5 below 16.8 uA, in the first run only
test meter-5.8 {a wrong output in the first of two interpolated runs counts} -body {
    set parts [meter::defaults]
    dict set parts ref_mlso5 [meter::tripping_output 16.8e-6 1e-4]
    meter::wrong_matches first_of_two $parts
} -result {active 0 reference 1 runs 2}

# Offset the reference by 200 ps, so it runs at 14, 25.2 and 28.4 uA and interpolates the last two;
# trip reference word 5 below 19.6 uA, in the first run only
test meter-5.9 {a wrong output in an early run whose energy is not used does not count} -body {
    set parts [meter::defaults]
    dict set parts offset 200e-12
    dict set parts ref_mlso5 [meter::tripping_output 19.6e-6 1e-4]
    meter::wrong_matches early_run $parts
} -result {active 0 reference 0 runs 3}

# Trip reference word 5 above 26.8 uA, in the last of the three runs only
test meter-5.10 {a wrong output in the last run counts} -body {
    set parts [meter::defaults]
    dict set parts offset 200e-12
    dict set parts ref_mlso5 [meter::tripping_output 26.8e-6 -1e-4]
    meter::wrong_matches last_run $parts
} -result {active 0 reference 1 runs 3}

# Start the reference 0.9 % late, so its single run is the one used
test meter-5.11 {a single run counts its own wrong outputs} -body {
    set parts [meter::defaults]
    dict set parts charge [expr {1.009*500e-12*14e-6}]
    dict set parts ref_mlso1 [list 0 0 1000 0 1010 $meter::supply]
    meter::wrong_matches single_run $parts
} -result {active 0 reference 1 runs 1}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
