# Match-line capacitance bench meter test

# Run the capacitance bench's own control block on known capacitors, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches mlcap.control]
    variable bench   [file join $root benches mlcap.sp]
    variable rundir  [file join $root build tests mlcap_meter]
    variable supply  1.2
    variable charge_current 10e-6
    variable window  {0.1 0.5}
    variable cells   16
    variable figures {c_ml0_ff c_ml1_ff c_ml2_ff c_ml3_ff c_ml4_ff c_ml5_ff c_ml6_ff c_ml7_ff
        c_ml8_ff c_word_max_ff c_cell_ff c_dummy_extra_ff}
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

# Take the bench's stimulus verbatim
# Keep every line but the title, the array, the include and .end, so the known lines are held,
# charged and clamped by the bench's own sources. A case may replace an element by name.
proc meter::bench_stimulus {replace} {
    variable bench
    if {![file isfile $bench]} {
        error "bench not found: $bench"
    }
    set lines {}
    set skipping 0
    set seen {}
    foreach line [lrange [split [slurp $bench] \n] 1 end] {
        if {[string match +* $line]} {
            if {!$skipping} {lappend lines $line}
            continue
        }
        set first [string tolower [lindex [split [string trim $line]] 0]]
        set skipping 0
        if {$first in {xdut .include .end}} {
            set skipping 1
            continue
        }
        foreach {name text} $replace {
            if {$first eq [string tolower $name]} {
                set skipping 1
                lappend seen $name
                lappend lines {*}$text
            }
        }
        if {!$skipping} {lappend lines $line}
    }
    foreach {name text} $replace {
        if {$name ni $seen} {
            error "no element $name in $bench"
        }
    }
    return $lines
}

# Known circuit

# Default known circuit
# Words 0 to 7 carry 40 fF to 47 fF, largest last, and the dummy word 90 fF.
proc meter::defaults {} {
    dict create \
        loads {40e-15 41e-15 42e-15 43e-15 44e-15 45e-15 46e-15 47e-15 90e-15} \
        leaks {} \
        replace {} \
        rename {} \
        extra {} \
        include {}
}

# Build a capacitance deck from the parts around the control block
proc meter::mlcap_deck {name parts} {
    variable supply
    variable control
    set lines [list "mlcap meter test $name" "" ".param vdd=$supply"]
    lappend lines {*}[bench_stimulus [dict get $parts replace]]

    # Load each line with its capacitor and any leak
    set word 0
    foreach load [dict get $parts loads] {
        lappend lines "Cload$word ML$word 0 $load"
        incr word
    }
    foreach {word resistance} [dict get $parts leaks] {
        lappend lines "Rleak$word ML$word 0 $resistance"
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

# Work out the capacitance that a line reads over a window, in fF
# A capacitor C with a leak R, charged from I, follows v = I R (1 - exp(-t/(R C))), so the source
# delivers I R C ln((I R - v1)/(I R - v2)) between v1 and v2. With no leak the figure is C.
proc meter::line_reading {load resistance {window {}}} {
    variable charge_current
    if {$window eq ""} {set window $meter::window}
    lassign $window low high
    if {$resistance eq ""} {
        return [expr {$load*1e15}]
    }
    set top [expr {$charge_current*$resistance}]
    expr {1e15*$charge_current*$resistance*$load*log(($top - $low)/($top - $high))/($high - $low)}
}

# Work out every figure
proc meter::hand_values {parts} {
    variable cells
    set leaks [dict get $parts leaks]
    set want [dict create]
    set word 0
    foreach load [dict get $parts loads] {
        set resistance [expr {[dict exists $leaks $word] ? [dict get $leaks $word] : ""}]
        dict set want c_ml${word}_ff [line_reading $load $resistance]
        incr word
    }
    set largest [tcl::mathfunc::max {*}[lmap word {0 1 2 3 4 5 6 7} {dict get $want c_ml${word}_ff}]]
    dict set want c_word_max_ff $largest
    dict set want c_cell_ff [expr {$largest/$cells}]
    dict set want c_dummy_extra_ff [expr {[dict get $want c_ml8_ff] - $largest}]
    return $want
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "mlcap meter: running $name"
    set out [run_ngspice [mlcap_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, error line, figures of the named kinds printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts kinds} {
    puts "mlcap meter: running $name, which must fail"
    lassign [attempt [mlcap_deck $name $parts]] status out
    set printed {}
    foreach kind $kinds {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check named figures against hand values
# Take each within 1 % of its hand value, and the dummy's extra load within 1 % of the dummy line.
proc meter::check {got want} {
    variable rel_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        set scale [expr {abs($value)}]
        if {$name eq "c_dummy_extra_ff"} {set scale [dict get $want c_ml8_ff]}
        if {abs($reading - $value) > $rel_tol*$scale} {
            lappend bad "$name [format %.4g $reading], want [format %.4g $value]"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Capacitors

test mlcap-1.1 {nine capacitors read their values, the largest word last} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure largest_last $parts] $want] \
        [format %.3f [dict get $want c_word_max_ff]] [format %.3f [dict get $want c_cell_ff]] \
        [format %.3f [dict get $want c_dummy_extra_ff]]
} -result {ok 47.000 2.938 43.000}

test mlcap-1.2 {the largest word first is the word figure} -body {
    set parts [meter::defaults]
    dict set parts loads {47e-15 46e-15 45e-15 44e-15 43e-15 42e-15 41e-15 40e-15 90e-15}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure largest_first $parts] $want] \
        [format %.3f [dict get $want c_word_max_ff]]
} -result {ok 47.000}

# Expect 47 fF from word 7, though the dummy's 30 fF line is the least, so its extra load is negative
test mlcap-1.3 {a dummy word lighter than the words reads a negative extra load} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 42e-15 43e-15 44e-15 45e-15 46e-15 47e-15 30e-15}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure light_dummy $parts] $want] \
        [format %.3f [dict get $want c_dummy_extra_ff]]
} -result {ok -17.000}

test mlcap-1.4 {a line of 100 fF, the largest a slot can charge with margin, reads its value} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 42e-15 43e-15 44e-15 45e-15 46e-15 47e-15 100e-15}
    meter::check [meter::measure heavy_dummy $parts] [meter::hand_values $parts]
} -result ok

# Window

# Leak word 4 through 100 kOhm, so that it settles towards 1 V and its figure depends on the window
test mlcap-2.1 {a leaky line reads the charge of the 0.1 V to 0.5 V window} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 42e-15 43e-15 30e-15 45e-15 46e-15 47e-15 90e-15}
    dict set parts leaks {4 100e3}
    set want [meter::hand_values $parts]
    list [meter::check [meter::measure leaky_window $parts] $want] [format %.3f [dict get $want c_ml4_ff]]
} -result {ok 44.084}

# Show that the leaky case tells the windows apart: each wrong one lies more than twice the tolerance away
test mlcap-2.2 {the hand values of wrong windows differ by more than 2 %} -body {
    set right [meter::line_reading 30e-15 100e3]
    lmap window {{0.2 0.5} {0.1 0.6} {0.05 0.5} {0.1 0.4} {0.1 0.9}} {
        expr {abs([meter::line_reading 30e-15 100e3 $window] - $right) > 0.02*$right}
    }
} -result {1 1 1 1 1}

test mlcap-2.3 {a control block with the window edges swapped fails} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control swapped_edges \
        "let window_low = 0.1\nlet window_high = 0.5" "let window_low = 0.5\nlet window_high = 0.1"]
    meter::failure swapped_edges $parts $meter::figures
} -result {1 1 {}}

test mlcap-2.4 {a control block that times the falling edge fails} -body {
    set parts [meter::defaults]
    set include [meter::changed_control falling_edge_low "=\$&window_low rise=1" "=\$&window_low fall=1"]
    set text [meter::slurp $include]
    set text [string map [list "=\$&window_high rise=1" "=\$&window_high fall=1"] $text]
    dict set parts include [meter::write_deck falling_edge $text .control]
    meter::failure falling_edge $parts $meter::figures
} -result {1 1 {}}

test mlcap-2.5 {a control block with a factor of 2 in the window misses the hand values} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control doubled_window \
        "(window_high - window_low)" "(2*(window_high - window_low))"]
    meter::check [meter::measure doubled_window $parts] [meter::hand_values $parts]
} -match glob -result {c_ml0_ff 20, want 40;*}

test mlcap-2.6 {a control block with the window from 0.2 V misses the leaky line} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 42e-15 43e-15 30e-15 45e-15 46e-15 47e-15 90e-15}
    dict set parts leaks {4 100e3}
    dict set parts include [meter::changed_control moved_edge "let window_low = 0.1" "let window_low = 0.2"]
    set got [meter::measure moved_edge $parts]
    set moved [meter::line_reading 30e-15 100e3 {0.2 0.5}]
    list [meter::check $got [dict filter [meter::hand_values $parts] key c_ml4_ff]] \
        [meter::check $got [dict create c_ml4_ff $moved]]
} -result {{c_ml4_ff 46.98, want 44.08} ok}

# Limits

# Hold ML3 through its switch at an offset, which shows while the other lines charge
test mlcap-3.1 {a held line at 9.5 mV is accepted} -body {
    set parts [meter::defaults]
    dict set parts replace {Shold3 {"Shold3 ML3 OFFSET3 HOLD3 0 hold_switch" "Voffset3 OFFSET3 0 9.5m"}}
    meter::check [meter::measure held_ok $parts] [meter::hand_values $parts]
} -result ok

test mlcap-3.2 {a held line at 10.5 mV withholds the other lines' figures} -body {
    set parts [meter::defaults]
    dict set parts replace {Shold3 {"Shold3 ML3 OFFSET3 HOLD3 0 hold_switch" "Voffset3 OFFSET3 0 10.5m"}}
    meter::failure held_high $parts $meter::figures
} -result {1 1 c_ml3_ff}

test mlcap-3.3 {a held line at -10.5 mV withholds the other lines' figures} -body {
    set parts [meter::defaults]
    dict set parts replace {Shold3 {"Shold3 ML3 OFFSET3 HOLD3 0 hold_switch" "Voffset3 OFFSET3 0 -10.5m"}}
    meter::failure held_low $parts $meter::figures
} -result {1 1 c_ml3_ff}

# Leak word 2 so that it settles at 0.51 V, just above the window's top
# Lighten it to 20 fF, so that it gets there 4 ns into its 5.5 ns slot.
test mlcap-3.4 {a line that settles just above 0.5 V reads its window} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 20e-15 43e-15 44e-15 45e-15 46e-15 47e-15 90e-15}
    dict set parts leaks {2 51e3}
    meter::check [meter::measure settles_above $parts] [meter::hand_values $parts]
} -result ok

test mlcap-3.5 {a line that settles just below 0.5 V fails with no figure of its own} -body {
    set parts [meter::defaults]
    dict set parts loads {40e-15 41e-15 20e-15 43e-15 44e-15 45e-15 46e-15 47e-15 90e-15}
    dict set parts leaks {2 49e3}
    meter::failure settles_below $parts {c_ml2_ff c_word_max_ff c_cell_ff c_dummy_extra_ff}
} -result {1 1 {}}

# Missing and garbled inputs

test mlcap-4.1 {missing ML4 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {ML4 ML4_CUT}
    meter::failure no_ml4 $parts $meter::figures
} -result {1 1 {}}

test mlcap-4.2 {missing charge sense of word 6 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {Vcharge6 Vfeed6}
    meter::failure no_sense6 $parts $meter::figures
} -result {1 1 {}}

test mlcap-4.3 {a line that is never charged fails with no figure of its own} -body {
    set parts [meter::defaults]
    dict set parts replace {Icharge5 {"Icharge5 0 FEED5 0"}}
    meter::failure never_charged $parts {c_ml5_ff c_word_max_ff c_cell_ff c_dummy_extra_ff}
} -result {1 1 {}}

test mlcap-4.4 {a dummy line that is never charged fails with no dummy figure} -body {
    set parts [meter::defaults]
    dict set parts replace {Icharge8 {"Icharge8 0 FEED8 0"}}
    meter::failure dummy_never_charged $parts {c_ml8_ff c_dummy_extra_ff}
} -result {1 1 {}}

test mlcap-4.5 {control block with a garbled transient fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_tran "tran 100p 56n 0 200p" "tran 100p"]
    meter::failure garbled_tran $parts $meter::figures
} -result {1 1 {}}

test mlcap-4.6 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "* Print the largest word"]
    meter::figure [meter::run_ngspice [meter::mlcap_deck truncated $parts]] c_word_max_ff
} -returnCodes error -result {no 'c_word_max_ff =' line in ngspice output}

test mlcap-4.7 {a figure that is not a number raises an error} -body {
    meter::figure "c_ml0_ff = -inf" c_ml0_ff
} -returnCodes error -result {'c_ml0_ff =' is not a number: -inf}

test mlcap-4.8 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

test mlcap-4.9 {a missing bench element raises an error} -body {
    meter::bench_stimulus {Vno_such_source {}}
} -returnCodes error -match glob -result {no element Vno_such_source in *mlcap.sp}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
