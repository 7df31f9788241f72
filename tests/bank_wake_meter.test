# Bias bank wake-up bench meter test

# Run the wake-up bench's own control block on known RC lines, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches bank_wake.control]
    variable bench   [file join $root benches bank_wake.sp]
    variable rundir  [file join $root build tests bank_wake_meter]
    variable supply  1.2
    variable lines   {vbias vfb vres}
    variable figures {vbias_wake_ns vfb_wake_ns vres_wake_ns wake_ns wake_cycles}
    variable tol     1e-3
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Take a deck's control block verbatim
# Write a file into the run folder
# Write a copy of the control file cut before a line and return its path
# Known lines

# Format a PWL source from time (ns) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}n $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Default known circuit
# PD falls 50-51 ns as in the bench, so it passes half the supply at 50.5 ns. A line
# {rc START FINAL TAU} is a capacitor of 1 pF fed through a resistor from a source that steps
# from START to FINAL over 50.5-50.501 ns, with TAU in ns. A line {pwl POINTS} is an ideal
# source on the line itself, with times in ns.
proc meter::defaults {} {
    dict create \
        pd {0 1.2 50 1.2 51 0} \
        vbias {rc 0 0.5 200} \
        vfb {rc 0 0.355 50} \
        vres {rc 0 0.62 150} \
        clock_period 1n \
        rename {} \
        extra {} \
        include {}
}

# Build a wake-up deck from the parts around the control block
proc meter::wake_deck {name parts} {
    variable supply
    variable control
    variable lines
    set netlist [list "bank_wake meter test $name" ""]

    # Add the supply and PD
    lappend netlist "Vsa VDDSA 0 $supply"
    lappend netlist [pwl_source Vpd PD [dict get $parts pd]]

    # Build each line
    foreach line $lines {
        set node [string toupper $line]
        set spec [dict get $parts $line]
        switch -- [lindex $spec 0] {
            rc {
                lassign $spec kind start final tau
                set resistance [expr {$tau*1e-9/1e-12}]
                lappend netlist [pwl_source Vdrive_$line DRIVE_$node [list 0 $start 50.5 $start 50.501 $final]]
                lappend netlist "Rfeed_$line DRIVE_$node $node $resistance" "Cline_$line $node 0 1p"
            }
            pwl {
                lappend netlist [pwl_source V$line $node [lindex $spec 1]]
            }
            default {
                error "unknown line kind in $spec"
            }
        }
    }

    # Set the clock
    if {[dict get $parts clock_period] ne ""} {
        lappend netlist ".csparam clock_period=[dict get $parts clock_period]"
    }
    lappend netlist {*}[dict get $parts extra]

    # Rename nodes and sources that a case leaves out
    set renamed {}
    foreach text $netlist {
        foreach {from to} [dict get $parts rename] {
            set text [regsub -all -nocase "\\m$from\\M" $text $to]
        }
        lappend renamed $text
    }

    # Add the measurements
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend renamed "" ".include $include" "" ".end"
    return [write_deck $name [join $renamed \n]]
}

# Hand values

# Find the last time that PWL points leave or enter a band of half-width band around final
# Each segment crosses final + band or final - band at most once, so take the latest crossing.
proc meter::last_band_crossing {points final band} {
    set last ""
    set previous ""
    foreach {time value} $points {
        if {$previous ne ""} {
            foreach edge [list [expr {$final + $band}] [expr {$final - $band}]] {
                if {($previous_value - $edge)*($value - $edge) < 0 ||
                        ($value == $edge && $previous_value != $edge)} {
                    set crossing [expr {$previous + ($edge - $previous_value)/($value - $previous_value)*($time - $previous)}]
                    if {$last eq "" || $crossing > $last} {set last $crossing}
                }
            }
        }
        set previous $time
        set previous_value $value
    }
    return $last
}

# Work out one line's wake time in ns from PD's fall at 50.5 ns
# An RC step from START to FINAL is within 1 % of FINAL after TAU ln(|START - FINAL|/(0.01 |FINAL|)),
# which is TAU ln 100 from 0 V. The source's 1 ps step lags by 0.5 ps.
proc meter::line_wake {spec} {
    switch -- [lindex $spec 0] {
        rc {
            lassign $spec kind start final tau
            return [expr {$tau*log(abs($start - $final)/(0.01*abs($final))) + 0.0005}]
        }
        pwl {
            set points [lindex $spec 1]
            set final [lindex $points end]
            return [expr {[last_band_crossing $points $final [expr {0.01*abs($final)}]] - 50.5}]
        }
    }
}

# Work out every figure
proc meter::hand_values {parts} {
    variable lines
    set want [dict create]
    set slowest 0.0
    foreach line $lines {
        set wake [line_wake [dict get $parts $line]]
        dict set want ${line}_wake_ns $wake
        set slowest [expr {max($slowest, $wake)}]
    }
    dict set want wake_ns $slowest
    set period [expr {[string map {n e-9} [dict get $parts clock_period]]*1e9}]
    dict set want wake_cycles [expr {ceil($slowest/$period)}]
    return $want
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "bank_wake meter: running $name"
    set out [run_ngspice [wake_deck $name $parts]]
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
    puts "bank_wake meter: running $name, which must fail"
    lassign [attempt [wake_deck $name $parts]] status out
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

# Check the times within 0.1 % of the hand values and the cycles exactly
# The run caps its step at 5 ns, and the crossing is read between time points by straight lines.
proc meter::check {got want {tolerance ""}} {
    variable tol
    if {$tolerance eq ""} {set tolerance $tol}
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {$name eq "wake_cycles"} {
            set wrong [expr {$reading != $value}]
        } else {
            set wrong [expr {abs($reading - $value) > $tolerance*abs($value)}]
        }
        if {$wrong} {
            lappend bad "$name $reading, want $value"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Measure and check in one step
proc meter::verify {name parts} {
    check [measure $name $parts] [hand_values $parts]
}

# Format the hand values for a result
proc meter::rounded {want} {
    lmap figure $meter::figures {format %.2f [dict get $want $figure]}
}

# Tool and wiring

test bank_wake-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test bank_wake-0.2 {bench includes this control block only} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {bank_wake.control}

test bank_wake-0.3 {bench releases PD at 50 ns over 1 ns and holds the column idle} -body {
    set text [meter::slurp $meter::bench]
    regexp -all -inline -nocase -line {^\s*(?:Vpd|Ven|Vrst|Vswoff|Ibias|Ifb)\s+.*$} $text
} -result {{Ibias IBIAS 0 5u} {Ifb IFB 0 15u} {Vpd PD 0 PWL(0 {vdd} 50n {vdd} 51n 0)} {Ven EN 0 0}\
    {Vrst RST 0 {vdd}} {Vswoff SWOFF 0 {vdd}}}

test bank_wake-0.4 {bench counts cycles of a 1 ns clock} -body {
    set text [meter::slurp $meter::bench]
    list [regexp -all -inline -nocase -line {^\s*\.param\s+.*$} $text] \
        [regexp -all -inline -nocase -line {^\s*\.csparam\s+.*$} $text]
} -result {{{.param clock_period=1n}} {{.csparam clock_period={clock_period}}}}

# Expect the same assembly as the kick bench
test bank_wake-0.5 {bench places nine MLSAs on the bank with the extracted line loads} -body {
    set text [meter::slurp $meter::bench]
    set placed 0
    set loads {}
    foreach word {0 1 2 3 4 5 6 7 8} {
        incr placed [regexp -nocase -line "^XS$word ML$word MLSO$word EN RST SWOFF VDDML$word VDDSA 0\
            VBIAS VFB VRES S$word D$word MLS$word FB$word mlsa_af\$" $text]
        incr placed [regexp -nocase -line "^Vml$word VDDML$word 0 \\{vdd\\}\$" $text]
        regexp -nocase -line "^Cml$word ML$word 0 (\\S+)\$" $text -> load
        lappend loads $load
    }
    list $placed $loads [regexp -nocase {Xbank VDDSA 0 IBIAS IFB PD VBIAS VFB VRES S0 S1 S2 S3 S4 S5 S6 S7 S8\s+\+ D0 D1 D2 D3 D4 D5 D6 D7 D8 bias_bank} $text]
} -result {18 {39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 69f} 1}

test bank_wake-0.6 {control block runs a 6 us transient with 5 ns steps on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lsearch -all -inline -regexp $lines {^\s*(op|tran|dc|ac|noise)\M}] \
        [lsearch -all -inline -regexp $lines {^\s*let run_length\M}]
} -result {{{set num_threads=1}} {{tran 1n $&run_length 0 5n}} {{let run_length = 6u}}}

test bank_wake-0.7 {default known deck runs clean and prints all five figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {vbias_wake_ns vfb_wake_ns vres_wake_ns wake_ns wake_cycles}

# Settling against RC time constants

# Expect RC ln 100 for each line from 0 V: 921.03, 230.26 and 690.78 ns
test bank_wake-1.1 {three RC lines read RC ln 100, and VBIAS is the slowest} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::verify known $parts] [meter::rounded $want]
} -result {ok {921.03 230.26 690.78 921.03 922.00}}

test bank_wake-1.2 {VFB slower than VBIAS is the slowest} -body {
    set parts [meter::defaults]
    dict set parts vbias {rc 0 0.5 100}
    dict set parts vfb {rc 0 0.355 200}
    set want [meter::hand_values $parts]
    list [meter::verify vfb_slowest $parts] [meter::rounded $want]
} -result {ok {460.52 921.03 690.78 921.03 922.00}}

test bank_wake-1.3 {VRES slower than both is the slowest} -body {
    set parts [meter::defaults]
    dict set parts vres {rc 0 0.62 300}
    set want [meter::hand_values $parts]
    list [meter::verify vres_slowest $parts] [meter::rounded $want]
} -result {ok {921.03 230.26 1381.55 1381.55 1382.00}}

# Expect RC ln(0.7/0.005) = RC ln 140 for VBIAS falling from 1.2 V to 0.5 V
test bank_wake-1.4 {a line falling from the supply reads RC ln 140} -body {
    set parts [meter::defaults]
    dict set parts vbias {rc 1.2 0.5 200}
    set want [meter::hand_values $parts]
    list [meter::verify falling $parts] [meter::rounded $want]
} -result {ok {988.33 230.26 690.78 988.33 989.00}}

test bank_wake-1.5 {a 2 ns clock halves the cycles, rounded up} -body {
    set parts [meter::defaults]
    dict set parts clock_period 2n
    set want [meter::hand_values $parts]
    list [meter::verify clock_2ns $parts] [format %.0f [dict get $want wake_cycles]]
} -result {ok 461}

test bank_wake-1.6 {a 0.5 ns clock doubles the cycles, rounded up} -body {
    set parts [meter::defaults]
    dict set parts clock_period 0.5n
    set want [meter::hand_values $parts]
    list [meter::verify clock_half_ns $parts] [format %.0f [dict get $want wake_cycles]]
} -result {ok 1843}

# Ramp VFB to 0.355 V over 50.5-150.5 ns, then lift it 2 % over 2000-2100 ns and bring it back
# over 2200-2300 ns, so it last enters its band at 2250 ns, 2199.5 ns after PD falls
test bank_wake-1.7 {a line that leaves its band late reads its last return} -body {
    set parts [meter::defaults]
    dict set parts vfb {pwl {0 0 50.5 0 150.5 0.355 2000 0.355 2100 0.3621 2200 0.3621 2300 0.355}}
    set want [meter::hand_values $parts]
    list [meter::verify late_excursion $parts] [meter::rounded $want]
} -result {ok {921.03 2199.50 690.78 2199.50 2200.00}}

# Run length

# Ramp VRES to 0.62 V over 50.5-150.5 ns, then creep by a fraction r over 4-6 us, so that it moves
# by 0.3 r over the last 10 % of the run against its final value of 1 + r
proc meter::creeping_line {share} {
    set rise [expr {$share/(0.3 - $share)}]
    list pwl [list 0 0 50.5 0 150.5 0.62 4000 0.62 6000 [expr {0.62*(1 + $rise)}]]
}

test bank_wake-2.1 {a line that moves 0.09 % over the last 10 % of the run passes} -body {
    set parts [meter::defaults]
    dict set parts vres [meter::creeping_line 0.0009]
    meter::verify creeping_slow $parts
} -result ok

test bank_wake-2.2 {a line that moves 0.11 % over the last 10 % of the run fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vres [meter::creeping_line 0.0011]
    meter::failure creeping_fast $parts
} -result {1 1 {}}

# Give VBIAS an RC of 1.5 us, which still moves 0.9 % over the last 0.6 us
test bank_wake-2.3 {a line still settling at the end of the run fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vbias {rc 0 0.5 1500}
    meter::failure still_settling $parts
} -result {1 1 {}}

test bank_wake-2.4 {PD falling in the last 10 % of the run fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pd {0 1.2 5450 1.2 5451 0}
    meter::failure late_power_down $parts
} -result {1 1 {}}

# Take a square root of 3 us less the time, which stops the transient at 3 us with the lines settled
test bank_wake-2.5 {a run that stops halfway fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Bstop STOP 0 V=sqrt(3u-time)" "Rstop STOP 0 1k"}
    list {*}[meter::failure stopped_early $parts] [meter::last_error stopped_early]
} -result {1 1 {} {Error: the run stopped before its end}}

# Line checks

test bank_wake-3.1 {a line that never leaves its band fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vfb {pwl {0 0.355}}
    meter::failure flat_line $parts
} -result {1 1 {}}

# Settle VRES at 20-30 ns, before PD falls at 50.5 ns
test bank_wake-3.2 {a line that settles before PD falls fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vres {pwl {0 0 20 0 30 0.62}}
    meter::failure settled_early $parts
} -result {1 1 {}}

test bank_wake-3.3 {a line that ends at 0 V fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vres {pwl {0 0.62 50.5 0.62 150.5 0}}
    meter::failure ends_at_zero $parts
} -result {1 1 {}}

# Missing and garbled inputs

test bank_wake-4.1 {missing .csparam clock_period fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts clock_period {}
    meter::failure no_clock $parts
} -result {1 1 {}}

test bank_wake-4.2 {a clock period of 0 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts clock_period 0
    meter::failure zero_clock $parts
} -result {1 1 {}}

test bank_wake-4.3 {PD that never falls fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pd {0 1.2}
    meter::failure no_power_down_edge $parts
} -result {1 1 {}}

test bank_wake-4.4 {missing PD node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {PD PD_CUT}
    meter::failure no_pd $parts
} -result {1 1 {}}

test bank_wake-4.5 {missing VRES node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VRES VRES_CUT}
    meter::failure no_vres $parts
} -result {1 1 {}}

test bank_wake-4.6 {missing VBIAS node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VBIAS VBIAS_CUT}
    meter::failure no_vbias $parts
} -result {1 1 {}}

test bank_wake-4.7 {missing VDDSA node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VDDSA VDDSA_CUT}
    meter::failure no_vddsa $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test bank_wake-4.8 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN PD 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test bank_wake-4.9 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print wake_cycles"]
    meter::figure [meter::run_ngspice [meter::wake_deck truncated $parts]] wake_cycles
} -returnCodes error -result {no 'wake_cycles =' line in ngspice output}

test bank_wake-4.10 {a figure that is not a number raises an error} -body {
    meter::figure "wake_ns = nan" wake_ns
} -returnCodes error -result {'wake_ns =' is not a number: nan}

test bank_wake-4.11 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
