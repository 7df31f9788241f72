# Wake-up search bench meter test

# Run the wake-up search bench's own control block on known waveforms, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches wake.control]
    variable bench   [file join $root benches wake.sp]
    variable rundir  [file join $root build tests wake_meter]
    variable supply  1.2
    variable figures {wake_errors searches wake_search_cycles slowest_mloff_ns}
    variable tol     1e-4
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Known waveforms

# Format a PWL voltage source from time (ps) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Build a waveform that is high from each start to each end, in ps, with 10 ps edges
proc meter::pulses {spans} {
    variable supply
    set points {0 0}
    foreach {start end} $spans {
        lappend points $start 0 [expr {$start + 10}] $supply $end $supply [expr {$end + 10}] 0
    }
    return $points
}

# Default known circuit
# PD falls 10000-10010 ps, through half the supply at 10005 ps. The hold-off is 20 cycles of
# 1 ns, so the first EN rises 30000-30010 ps and falls at 34000 ps, and the second rises at
# 35000 ps and falls at 39000 ps. MLOFF rises 1300 ps after each EN, through half the supply
# 1305 ps after EN's, so the samples fall at 31505 and 33895 ps, and at 36505 and 38895 ps.
# Every MLSO stays low, and the pattern expects no match.
proc meter::defaults {} {
    variable supply
    dict create \
        pd [list 0 $supply 10000 $supply 10010 0] \
        en [pulses {30000 34000 35000 39000}] \
        mloff [pulses {31300 34000 36300 39000}] \
        mlso {} \
        expected {0 0 0 0 0 0 0 0} \
        timing {20n 1n 39.2n} \
        rename {} \
        extra {} \
        include {}
}

# Build a wake deck from the parts around the control block
# mlso is a dict of word and PWL points for the words that are not low throughout.
proc meter::wake_deck {name parts} {
    variable supply
    variable control
    set lines [list "wake meter test $name" ""]

    # Add the supply and the waveforms
    lappend lines "Vdd VDD 0 $supply"
    lappend lines [pwl_source Vpd PD [dict get $parts pd]]
    lappend lines [pwl_source Ven EN [dict get $parts en]]
    lappend lines [pwl_source Vmloff MLOFF [dict get $parts mloff]]
    for {set word 0} {$word < 8} {incr word} {
        set points {0 0}
        if {[dict exists $parts mlso $word]} {
            set points [dict get $parts mlso $word]
        }
        lappend lines [pwl_source Vmlso$word MLSO$word $points]
    }

    # Set the timing as the deck does
    set timing [dict get $parts timing]
    if {[llength $timing]} {
        lassign $timing hold period stop
        lappend lines ".csparam hold_off=$hold clock_period=$period wake_stop=$stop"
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

    # Make the pattern's vector, then the measurements
    lappend netlist "" ".control"
    set expected [dict get $parts expected]
    if {$expected ne ""} {
        lappend netlist "compose expected values $expected"
    }
    lappend netlist ".endc"
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist ".include $include" "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Running ngspice

# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "wake meter: running $name"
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
    puts "wake meter: running $name, which must fail"
    lassign [attempt [wake_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check the figures against hand values
# Take the counts exactly and the times within their tolerance.
proc meter::check {got want} {
    variable tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {abs($reading - $value) > $tol} {
            lappend bad "$name $reading, want $value"
        }
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Tool and wiring

test wake-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test wake-0.2 {bench includes the block, the wake pattern and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {tcam8x16_dut.inc wake_pattern_block.inc wake.control}

test wake-0.3 {bench holds the first search 2176 cycles of 1 ns after PD} -body {
    regexp -all -inline -line {^\.param hold_off.*$} [meter::slurp $meter::bench]
} -result {{.param hold_off_cycles=2176 clock_period=1n}}

test wake-0.4 {the wake pattern expects no match and puts every word at k = 1} -body {
    set text [meter::slurp [file join $meter::root benches wake_pattern_block.inc]]
    regexp -all -inline -line {^compose .*$} $text
} -result {{compose expected values 0 0 0 0 0 0 0 0} {compose k0_words values -1} {compose k1_words values 0 1 2 3 4 5 6 7} {compose k16_words values -1}}

test wake-0.5 {control block runs one transient at a 5 ns cap on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lsearch -all -inline -regexp $lines {^\s*(op|tran|dc|ac|noise)\M}]
} -result {{{set num_threads=1}} {{tran 1n $&stop_time 0 5n}}}

test wake-0.6 {default known deck runs clean and prints every figure} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {wake_errors searches wake_search_cycles slowest_mloff_ns}

# Counts against known outputs

test wake-1.1 {outputs low in both searches read no error} -body {
    meter::check [meter::measure all_low [meter::defaults]] \
        {wake_errors 0 searches 2 wake_search_cycles 20 slowest_mloff_ns 1.3}
} -result ok

# Raise word 3 over the first search's first sample only
test wake-1.2 {a match at the first sample of the first search counts once} -body {
    set parts [meter::defaults]
    dict set parts mlso 3 [meter::pulses {31400 31600}]
    meter::check [meter::measure first_sample $parts] {wake_errors 1}
} -result ok

# Raise word 5 over the second search's second sample only
test wake-1.3 {a match at the second sample of the second search counts once} -body {
    set parts [meter::defaults]
    dict set parts mlso 5 [meter::pulses {38800 38990}]
    meter::check [meter::measure second_sample $parts] {wake_errors 1}
} -result ok

# Hold word 0 high through both searches and word 7 through the second
test wake-1.4 {matches held through the searches count at every sample} -body {
    set parts [meter::defaults]
    dict set parts mlso 0 [meter::pulses {30100 33990 35100 38990}]
    dict set parts mlso 7 [meter::pulses {35100 38990}]
    meter::check [meter::measure held $parts] {wake_errors 6}
} -result ok

# Flip word 2 40 ps around each sample of the first search, so a sample at MLOFF, 300 ps after
# it, at EN falling or 200 ps before it would count
test wake-1.5 {outputs that change 40 ps around the samples read no error} -body {
    set parts [meter::defaults]
    dict set parts mlso 2 [meter::pulses {31295 31455 31555 33845 33945 34100}]
    meter::check [meter::measure sample_times $parts] {wake_errors 0}
} -result ok

test wake-1.6 {two MLOFF edges in a search add one error} -body {
    set parts [meter::defaults]
    dict set parts mloff [meter::pulses {31300 31800 32300 34000 36300 39000}]
    meter::check [meter::measure two_edges $parts] {wake_errors 1}
} -result ok

# Take the slower MLOFF, 1.6 ns after its EN, from the second search and then from the first
test wake-1.7 {the slowest MLOFF is taken from either search} -body {
    set results {}
    foreach {name spans} {second_slower {31300 34000 36600 39000} first_slower {31600 34000 36300 39000}} {
        set parts [meter::defaults]
        dict set parts mloff [meter::pulses $spans]
        lappend results [meter::check [meter::measure $name $parts] {wake_errors 0 slowest_mloff_ns 1.6}]
    }
    set results
} -result {ok ok}

# Add a third search at 40 ns, whose word 6 matches at both samples
test wake-1.8 {a third search is sampled as well} -body {
    set parts [meter::defaults]
    dict set parts en [meter::pulses {30000 34000 35000 39000 40000 44000}]
    dict set parts mloff [meter::pulses {31300 34000 36300 39000 41300 44000}]
    dict set parts mlso 6 [meter::pulses {41000 43990}]
    dict set parts timing {20n 1n 44.2n}
    meter::check [meter::measure third_search $parts] {wake_errors 2 searches 3}
} -result ok

# Timing

# Move both searches 4 ps and then 6 ps later than one hold-off after PD
test wake-2.1 {a first search 4 ps after the hold-off passes} -body {
    set parts [meter::defaults]
    dict set parts en [meter::pulses {30004 34004 35004 39004}]
    dict set parts mloff [meter::pulses {31304 34004 36304 39004}]
    meter::check [meter::measure late_4ps $parts] {wake_errors 0 wake_search_cycles 20.004}
} -result ok

test wake-2.2 {a first search 6 ps after the hold-off fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en [meter::pulses {30006 34006 35006 39006}]
    dict set parts mloff [meter::pulses {31306 34006 36306 39006}]
    meter::failure late_6ps $parts
} -result {1 1 {}}

test wake-2.3 {a first search one cycle before the hold-off ends fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en [meter::pulses {29000 34000 35000 39000}]
    meter::failure early_cycle $parts
} -result {1 1 {}}

test wake-2.4 {EN high while PD is high fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en [meter::pulses {5000 6000 30000 34000 35000 39000}]
    dict set parts mloff [meter::pulses {5500 6000 31300 34000 36300 39000}]
    meter::failure enable_in_power_down $parts
} -result {1 1 {}}

test wake-2.5 {MLOFF that never rises in the second search fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts mloff [meter::pulses {31300 34000}]
    meter::failure no_second_mloff $parts
} -result {1 1 {}}

test wake-2.6 {EN that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en {0 0}
    meter::failure no_search $parts
} -result {1 1 {}}

# Missing and garbled inputs

test wake-3.1 {missing expected vector fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts expected {}
    meter::failure no_expected $parts
} -result {1 1 {}}

test wake-3.2 {a pattern with a matching word fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts expected {0 0 0 1 0 0 0 0}
    meter::failure matching_word $parts
} -result {1 1 {}}

test wake-3.3 {a deck without .csparam hold_off fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts timing {}
    meter::failure no_timing $parts
} -result {1 1 {}}

test wake-3.4 {missing MLOFF node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {MLOFF MLOFF_CUT}
    meter::failure no_mloff $parts
} -result {1 1 {}}

test wake-3.5 {missing MLSO4 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {MLSO4 MLSO4_CUT}
    meter::failure no_mlso4 $parts
} -result {1 1 {}}

test wake-3.6 {missing PD node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {PD PD_CUT}
    meter::failure no_pd $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test wake-3.7 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN PD 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test wake-3.8 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print wake_errors"]
    meter::figure [meter::run_ngspice [meter::wake_deck truncated $parts]] wake_errors
} -returnCodes error -result {no 'wake_errors =' line in ngspice output}

test wake-3.9 {a figure that is not a number raises an error} -body {
    meter::figure "wake_errors = nan" wake_errors
} -returnCodes error -result {'wake_errors =' is not a number: nan}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
