# Search bench meter test

# Run the search bench's own control block on known waveforms, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches search.control]
    variable bench   [file join $root benches search_af.sp]
    variable rundir  [file join $root build tests search_meter]
    variable supply  1.2
    variable figures {wrong_matches t_ml0_ns margin_ps iml1_over_iml0 sp_peak_mv vbias_kick_mv
        sp_ml1_mv sp_onset_mv onset_margin_mv}
    variable time_tol    1e-4
    variable ratio_tol   1e-6
    variable voltage_tol 1e-3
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

# Known waveforms

# Format a PWL voltage source from time (ps) and value pairs
# Wrap every eight pairs, so long waveforms stay readable in the deck.
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    set lines {}
    set rest $pairs
    set first "$name $node 0 PWL("
    while {[llength $rest] > 8} {
        lappend lines "$first[join [lrange $rest 0 7] { }]"
        set rest [lrange $rest 8 end]
        set first "+ "
    }
    lappend lines "$first[join $rest { }])"
    return $lines
}

# Read a PWL waveform at a time, in ps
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

# Find the least and the greatest value of a PWL waveform in a window
proc meter::pwl_extremes {points from to} {
    set values [list [pwl_at $points $from] [pwl_at $points $to]]
    foreach {time value} $points {
        if {$time > $from && $time < $to} {lappend values $value}
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Find the first falling crossing of a level, in ps
proc meter::pwl_fall {points level} {
    set before {}
    foreach {time value} $points {
        if {$before ne ""} {
            lassign $before t0 v0
            if {$v0 > $level && $value <= $level} {
                return [expr {$t0 + ($time - $t0)*($v0 - $level)/double($v0 - $value)}]
            }
        }
        set before [list $time $value]
    }
    error "no falling crossing of $level"
}

# Time from the start of a drive ramp to the half-supply crossing of its RC load, in ps
# After a ramp of length T, v = V (1 - (tau/T)(exp(T/tau) - 1) exp(-t/tau)), so the crossing is at
# t = tau ln(2 (tau/T)(exp(T/tau) - 1)), which is R C ln 2 for a step.
proc meter::rc_half_time {tau ramp} {
    expr {$tau*log(2.0*($tau/$ramp)*(exp($ramp/$tau) - 1.0))}
}

# Default known circuit
# EN rises 300-310 ps and falls 22.80-22.81 ns, MLOFF rises 2.00-2.01 ns, so the block reads
# enable_rise 305 ps, mloff_rise 2005 ps, samples at 2205 ps and 22705 ps.
proc meter::defaults {} {
    variable supply
    set v $supply
    set drive [list 0 0 300 0 310 $v 22800 $v 22810 0]
    dict create \
        expected {1 1 0 0 0 0 0 0} \
        k0_words {0 1} \
        k1_words {2 3} \
        k16_words {6 7} \
        en $drive \
        mloff [list 0 0 2000 0 2010 $v] \
        mlso0 [list rc 1000 400e-15 $drive] \
        mlso1 [list rc 1000 600e-15 $drive] \
        mlso2 {pwl {0 0}} mlso3 {pwl {0 0}} mlso4 {pwl {0 0}} \
        mlso5 {pwl {0 0}} mlso6 {pwl {0 0}} mlso7 {pwl {0 0}} \
        current0 {50e-6 10e-6 30e-6} \
        current1 {60e-6 12e-6 36e-6} \
        current2 {150e-6 30e-6 90e-6} \
        current3 {200e-6 40e-6 120e-6} \
        sp0 {0 0 500 0 1700 0.6} \
        sp1 {0 0 500 0 1700 0.48} \
        sp2 {0 0 150 0.6 250 0 900 0 1000 0.25 1100 0 2400 0 2500 0.7 2600 0} \
        sp3 {0 0 1100 0 1200 0.32 1300 0} \
        sp4 {0 0} sp5 {0 0} \
        sp6 {0 0 355 0 405 0.3 455 0 535 0 560 0.9 585 0} \
        sp7 {0 0 100 0 200 0.8 290 0 405 0 455 0.45 495 0} \
        sp8 {0 0 320 0 355 0.38 390 0} \
        fb0 [list 0 $v 1000 $v 2000 0] \
        fb1 [list 0 $v 800 $v 1800 0] \
        vbias {0 0.5 100 0.5 150 0.2 200 0.5 1000 0.5 1050 0.53 1100 0.5 1500 0.5 1550 0.49 1600 0.5
            2500 0.5 2550 0.7 2600 0.5} \
        rename {} \
        extra {} \
        timing {22.9n 100p} \
        settings {} \
        after {} \
        include {}
}

# Build a search deck from the parts around the control block
# Words 0 to 3 force known currents through a 1 kOhm RS from VDDML to MLS to ML, the rest carry none.
proc meter::search_deck {name parts} {
    variable supply
    variable control
    set v $supply
    set lines [list "search meter test $name" ""]

    # Add the supply, the enable and the step forcing
    # Force 20 ps steps through the first 3 ns, as the bench's timing does, so crossings interpolate finely.
    lappend lines "Vdd VDD 0 $v"
    lappend lines {*}[pwl_source Ven EN [dict get $parts en]]
    lappend lines {*}[pwl_source Vmloff MLOFF [dict get $parts mloff]]
    set steps {}
    for {set t 0} {$t <= 3000} {incr t 20} {
        lappend steps $t [expr {($t/20) % 2}]
    }
    lappend lines "Rstep STEP 0 1meg" {*}[pwl_source Vstep STEP $steps]
    lappend lines ".model enable_switch sw vt=0.9 vh=0.05 ron=1 roff=1e12"

    # Drive the outputs
    for {set word 0} {$word < 8} {incr word} {
        set spec [dict get $parts mlso$word]
        switch -- [lindex $spec 0] {
            rc {
                lassign $spec - resistance capacitance drive
                lappend lines {*}[pwl_source Vdrive$word DRIVE$word $drive]
                lappend lines "Rout$word DRIVE$word MLSO$word $resistance"
                lappend lines "Cout$word MLSO$word 0 $capacitance"
            }
            pwl {
                lappend lines {*}[pwl_source Vmlso$word MLSO$word [lindex $spec 1]]
            }
        }
    }

    # Force the word currents through RS
    # Hold a different current before EN and after MLOFF, so a wrong window shows.
    for {set word 0} {$word <= 8} {incr word} {
        lappend lines "Vml$word VDDML$word 0 $v"
        lappend lines "Rs$word MLS$word ML$word 1k"
        lappend lines "Vreturn$word ML$word 0 0"
        if {[dict exists $parts current$word]} {
            lassign [dict get $parts current$word] before during after
            set points [list 0 $before 200 $before 250 $during 2010 $during 2020 $after]
            set pairs {}
            foreach {time value} $points {lappend pairs "${time}p $value"}
            lappend lines "Iword$word VDDML$word MLS$word PWL([join $pairs { }])"
        }
    }

    # Drive SP, FB and VBIAS
    for {set word 0} {$word <= 8} {incr word} {
        set sp [expr {[dict exists $parts sp$word] ? [dict get $parts sp$word] : {0 0}}]
        set fb [expr {[dict exists $parts fb$word] ? [dict get $parts fb$word] : {0 0}}]
        lappend lines {*}[pwl_source Vsp$word SP$word $sp]
        lappend lines {*}[pwl_source Vfb$word FB$word $fb]
    }
    lappend lines {*}[pwl_source Vvbias VBIAS [dict get $parts vbias]]
    lappend lines {*}[dict get $parts extra]

    # Set the transient as the timing does
    set timing [dict get $parts timing]
    if {[llength $timing]} {
        lassign $timing stop step
        lappend lines ".csparam search_stop=$stop search_max_step=$step"
    }

    # Rename nodes that a case leaves out
    set netlist {}
    foreach line $lines {
        foreach {from to} [dict get $parts rename] {
            set line [regsub -all -nocase "\\m$from\\M" $line $to]
        }
        lappend netlist $line
    }

    # Make the pattern's vectors, then the measurements
    lappend netlist "" ".control"
    foreach vector {expected k0_words k1_words k16_words} {
        set values [dict get $parts $vector]
        if {$values ne ""} {
            lappend netlist "compose $vector values $values"
        }
    }
    lappend netlist {*}[dict get $parts settings]
    lappend netlist ".endc"
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist ".include $include"
    set after [dict get $parts after]
    if {[llength $after]} {
        lappend netlist ".control" {*}$after ".endc"
    }
    lappend netlist "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    set out [run_ngspice [search_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, error line, figures of the named kinds printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts kinds} {
    lassign [attempt [search_deck $name $parts]] status out
    set printed {}
    foreach kind $kinds {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Compare within an absolute tolerance
proc meter::near {got want tol} {
    expr {abs($got - $want) <= $tol}
}

# Check named figures against hand values
# Take wrong_matches exactly and the rest within their tolerances.
proc meter::check {got want} {
    variable time_tol
    variable ratio_tol
    variable voltage_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        switch -glob -- $name {
            wrong_matches {set ok [expr {$reading == $value}]}
            t_ml0_ns {set ok [near $reading $value $time_tol]}
            margin_ps {set ok [near $reading $value [expr {1000*$time_tol}]]}
            iml1_over_iml0 {set ok [near $reading $value [expr {$ratio_tol*abs($value)}]]}
            default {set ok [near $reading $value $voltage_tol]}
        }
        if {!$ok} {lappend bad "$name $reading, want $value"}
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Hand values

# Find the slowest half-supply crossing of the RC words, in ps
proc meter::slowest_crossing {parts words} {
    set slowest -1
    foreach word $words {
        lassign [dict get $parts mlso$word] - resistance capacitance drive
        set tau [expr {$resistance*$capacitance*1e12}]
        set start [lindex $drive 2]
        set ramp [expr {[lindex $drive 4] - $start}]
        set crossing [expr {$start + [rc_half_time $tau $ramp]}]
        if {$crossing > $slowest} {set slowest $crossing}
    }
    return $slowest
}

# Work out the study figures from the parts
# sp_peak_mv is the top of SP over 200 ps from EN in the k = 16 words and word 8,
# sp_ml1_mv the top of SP from EN to MLOFF in the k = 1 words, sp_onset_mv the least SP of the
# k = 0 words when FB falls through 0.9 VDD, vbias_kick_mv the larger VBIAS step from its level at EN.
proc meter::study_values {parts} {
    variable supply
    set enable [expr {([lindex [dict get $parts en] 2] + [lindex [dict get $parts en] 4])/2.0}]
    set mloff [expr {([lindex [dict get $parts mloff] 2] + [lindex [dict get $parts mloff] 4])/2.0}]
    set peak -1e9
    foreach word [concat [dict get $parts k16_words] 8] {
        set top [lindex [pwl_extremes [dict get $parts sp$word] $enable [expr {$enable + 200}]] 1]
        set peak [expr {max($peak, 1000*$top)}]
    }
    set ml1 -1e9
    foreach word [dict get $parts k1_words] {
        set top [lindex [pwl_extremes [dict get $parts sp$word] $enable $mloff] 1]
        set ml1 [expr {max($ml1, 1000*$top)}]
    }
    set onset 1e9
    foreach word [dict get $parts k0_words] {
        set when [pwl_fall [dict get $parts fb$word] [expr {0.9*$supply}]]
        set onset [expr {min($onset, 1000*[pwl_at [dict get $parts sp$word] $when])}]
    }
    set bias [dict get $parts vbias]
    set before [pwl_at $bias $enable]
    lassign [pwl_extremes $bias $enable $mloff] low high
    set kick [expr {1000*max(abs($high - $before), abs($low - $before))}]
    dict create sp_peak_mv $peak sp_ml1_mv $ml1 sp_onset_mv $onset \
        onset_margin_mv [expr {$onset - $ml1}] vbias_kick_mv $kick
}

# Work out iml1_over_iml0 from the currents in the window
# RS is the same in every word, so the ratio of drops is the ratio of currents.
proc meter::current_ratio {parts} {
    set most_k1 [tcl::mathfunc::max {*}[lmap word [dict get $parts k1_words] {
        lindex [dict get $parts current$word] 1
    }]]
    set least_k0 [tcl::mathfunc::min {*}[lmap word [dict get $parts k0_words] {
        lindex [dict get $parts current$word] 1
    }]]
    expr {$most_k1/$least_k0}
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
} -result {search_pattern.inc search_timing.inc search.control}

test meter-0.3 {control block runs the transient that the timing sets} -body {
    regexp -all -inline -nocase -line {^\s*tran\s+.*$} [meter::extract_control $meter::control]
} -result {{tran 20p $&stop_time 0 $&max_step}}

test meter-0.3a {the study's timing runs 22.9 ns at a 100 ps cap} -body {
    regexp -all -inline -nocase -line {^\.csparam\s+.*$} \
        [meter::slurp [file join $meter::root benches search_timing.inc]]
} -result {{.csparam search_stop=22.9n search_max_step=100p}}

test meter-0.4 {default known deck runs clean and prints every figure} -body {
    expr {[dict keys [meter::measure default [meter::defaults]]] eq [join $meter::figures { }]}
} -result 1

# Match count

# Expect 0: words 0 and 1 match and rise, the rest stay low
test meter-1.1 {a right result at both samples reads no wrong match} -body {
    set got [meter::measure right [meter::defaults]]
    meter::check $got {wrong_matches 0}
} -result ok

# Expect 6: word 0 right then wrong (1), word 1 wrong then right (1), word 3 wrong twice (2),
# word 4 wrong at the second sample only (1), word 5 at the first only (1)
proc meter::mixed_levels {} {
    variable supply
    set v $supply
    set parts [defaults]
    dict set parts mlso0 [list pwl [list 0 0 300 0 310 $v 12000 $v 12010 0]]
    dict set parts mlso1 [list pwl [list 0 0 300 0 310 $v 1500 $v 1510 0 12000 0 12010 $v]]
    dict set parts mlso3 [list pwl [list 0 $v]]
    dict set parts mlso4 [list pwl [list 0 0 12000 0 12010 $v]]
    dict set parts mlso5 [list pwl [list 0 $v 12000 $v 12010 0]]
    return $parts
}

test meter-1.2 {forced levels with one MLOFF edge read 6 wrong matches} -body {
    meter::check [meter::measure mixed [meter::mixed_levels]] {wrong_matches 6}
} -result ok

# Expect 6 + 1 for the second edge; word 6 is high only between 2.8 ns and 10 ns,
# so a sample 200 ps after the last MLOFF edge would add one more
test meter-1.3 {two MLOFF rising edges add one wrong match} -body {
    set v $meter::supply
    set parts [meter::mixed_levels]
    dict set parts mloff [list 0 0 2000 0 2010 $v 2500 $v 2510 0 3000 0 3010 $v]
    dict set parts mlso6 [list pwl [list 0 0 2800 0 2810 $v 10000 $v 10010 0]]
    meter::check [meter::measure two_edges $parts] {wrong_matches 7}
} -result ok

test meter-1.4 {MLOFF that never rises fails with no match count} -body {
    set parts [meter::defaults]
    dict set parts mloff {0 0}
    meter::failure no_edge $parts {wrong_matches}
} -result {1 1 {}}

test meter-1.5 {MLOFF high from the start has no rising edge and fails} -body {
    set parts [meter::defaults]
    dict set parts mloff [list 0 $meter::supply]
    meter::failure high_from_start $parts {wrong_matches}
} -result {1 1 {}}

# Flip words 4 and 5 40 ps to 50 ps outside each sample time, so a sample at MLOFF, at
# MLOFF + 300 ps, at EN falling or 200 ps before it reads a wrong match where the right one reads none
test meter-1.6 {levels that change 40 ps around each sample read no wrong match} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso4 [list pwl [list 0 $v 2155 $v 2165 0 22745 0 22755 $v]]
    dict set parts mlso5 [list pwl [list 0 0 2245 0 2255 $v 22655 $v 22665 0 22745 0 22755 $v]]
    meter::check [meter::measure sample_times $parts] {wrong_matches 0}
} -result ok

# Shift both samples by moving MLOFF to 1.50 ns and EN's fall to 20.00 ns
# Expect word 4 wrong at 1705 ps, word 5 at 19905 ps and word 6 at both; samples left at
# 2205 ps and 22705 ps would read 1
test meter-1.7 {the samples follow MLOFF and EN: 4 wrong matches once both move} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts en [list 0 0 300 0 310 $v 20000 $v 20010 0]
    dict set parts mloff [list 0 0 1500 0 1510 $v]
    dict set parts mlso0 [list rc 1000 400e-15 [dict get $parts en]]
    dict set parts mlso1 [list rc 1000 600e-15 [dict get $parts en]]
    dict set parts mlso4 [list pwl [list 0 0 1600 0 1610 $v 2000 $v 2010 0]]
    dict set parts mlso5 [list pwl [list 0 0 19800 0 19810 $v 19950 $v 19960 0]]
    dict set parts mlso6 [list pwl [list 0 0 1600 0 1610 $v 19950 $v 19960 0]]
    meter::check [meter::measure moved_samples $parts] {wrong_matches 4}
} -result ok

# Pad the run with 0 to 7 breakpoints after 10 ns, so the number of time points changes
# while MLOFF keeps one rising edge
test meter-1.8 {one MLOFF edge reads no wrong match whatever the number of time points} -body {
    set counts {}
    for {set pad 0} {$pad < 8} {incr pad} {
        set parts [meter::defaults]
        set points {0 0 10000 0}
        for {set step 1} {$step <= $pad} {incr step} {
            lappend points [expr {10000 + 100*$step}] [expr {$step % 2}]
        }
        dict set parts extra [list {*}[meter::pwl_source Vpad PAD $points] "Rpad PAD 0 1meg"]
        set got [meter::measure padded_$pad $parts]
        lappend counts [format %g [dict get $got wrong_matches]]
    }
    set counts
} -result {0 0 0 0 0 0 0 0}

# Delay

# Expect the slower word's R C ln 2 crossing, here word 1 with 600 ps
test meter-2.1 {t_ml0_ns and margin_ps read the slower RC crossing} -body {
    set parts [meter::defaults]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] margin_ps [expr {2005 - $slowest}]]
    meter::check [meter::measure rc_default $parts] $want
} -result ok

test meter-2.2 {swapped RC loads read the same slowest crossing from word 0} -body {
    set parts [meter::defaults]
    dict set parts mlso0 [list rc 1000 600e-15 [dict get $parts en]]
    dict set parts mlso1 [list rc 1000 400e-15 [dict get $parts en]]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] margin_ps [expr {2005 - $slowest}]]
    meter::check [meter::measure rc_swapped $parts] $want
} -result ok

# Expect near twice the delay; the ramp term keeps it from exactly twice
test meter-2.3 {doubled C on the slower word nearly doubles t_ml0_ns} -body {
    set parts [meter::defaults]
    dict set parts mlso1 [list rc 1000 1.2e-12 [dict get $parts en]]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] margin_ps [expr {2005 - $slowest}]]
    set got [meter::measure rc_doubled $parts]
    set default [meter::measure rc_reference [meter::defaults]]
    list [meter::check $got $want] \
        [meter::near [dict get $got t_ml0_ns] [dict get $default t_ml0_ns] 0.1] \
        [meter::near [dict get $got t_ml0_ns] [expr {2*[dict get $default t_ml0_ns]}] 0.01]
} -result {ok 0 1}

# Expect the rise, not the fall near 1.47 ns, which is the last crossing before the sample
test meter-2.4 {a matching word that falls after its rise reads the rise} -body {
    set v $meter::supply
    set parts [meter::defaults]
    set drive [list 0 0 300 0 310 $v 1200 $v 1210 0]
    dict set parts mlso1 [list rc 1000 600e-15 $drive]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] wrong_matches 2]
    meter::check [meter::measure rise_then_fall $parts] $want
} -result ok

# Expect the first rise; the second starts at 2.3 ns, after the first sample
test meter-2.5 {a rise after the first sample is not taken} -body {
    set v $meter::supply
    set parts [meter::defaults]
    set drive [list 0 0 300 0 310 $v 1200 $v 1210 0 2300 0 2310 $v 22800 $v 22810 0]
    dict set parts mlso1 [list rc 1000 600e-15 $drive]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] margin_ps [expr {2005 - $slowest}]]
    meter::check [meter::measure late_rise $parts] $want
} -result ok

# Expect margin_ps to grow by 500 ps and keep its sign
test meter-2.6 {margin_ps is MLOFF minus the crossing: MLOFF 500 ps later adds 500 ps} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mloff [list 0 0 2500 0 2510 $v]
    set slowest [meter::slowest_crossing $parts {0 1}]
    set want [list t_ml0_ns [expr {($slowest - 305)/1000.0}] margin_ps [expr {2505 - $slowest}]]
    meter::check [meter::measure late_mloff $parts] $want
} -result ok

# Start word 1 high and discharge it at EN, so its only crossing falls
test meter-2.7 {a matching word that only falls fails with no t_ml0_ns} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts mlso1 [list rc 1000 600e-15 [list 0 $v 300 $v 310 0]]
    meter::failure only_falls $parts {t_ml0_ns margin_ps}
} -result {1 1 {}}

# Expect no delay when no word matches, rather than a time from the starting value
test meter-2.8 {a pattern with no matching word fails with no t_ml0_ns} -body {
    set parts [meter::defaults]
    dict set parts expected {0 0 0 0 0 0 0 0}
    meter::failure no_match $parts {t_ml0_ns margin_ps}
} -result {1 1 {}}

# Currents

test meter-3.1 {iml1_over_iml0 reads 40 uA over 10 uA} -body {
    set parts [meter::defaults]
    meter::check [meter::measure currents $parts] [list iml1_over_iml0 [meter::current_ratio $parts]]
} -result ok

# Expect the ratio of RS currents, 4, while the supply of words 0 and 3 also charges 1 pF,
# which shows in the supply current read after the block
test meter-3.2 {extra charge drawn from a word's supply is not seen} -body {
    set parts [meter::defaults]
    set extra {}
    foreach word {0 3} {
        lappend extra "Sextra$word VDDML$word XTRA$word EN 0 enable_switch" \
            "Rextra$word XTRA$word YTRA$word 1k" "Cextra$word YTRA$word 0 1p" ".ic v(YTRA$word)=0"
    }
    dict set parts extra $extra
    dict set parts after {
        "meas tran supply_zero avg i(vml0) from=305p to=2005p"
        "meas tran supply_three avg i(vml3) from=305p to=2005p"
        "let supply_ratio = supply_three/supply_zero"
        "print supply_ratio"
    }
    set out [meter::run_ngspice [meter::search_deck supply_charge $parts]]
    set want [meter::current_ratio $parts]
    set got [dict create iml1_over_iml0 [meter::figure $out iml1_over_iml0]]
    set supply_ratio [meter::figure $out supply_ratio]
    list [meter::check $got [list iml1_over_iml0 $want]] [meter::near $supply_ratio $want 0.1]
} -result {ok 0}

# Compare each pick: largest k = 1 over smallest k = 0 is 4, smallest over smallest 3,
# largest over largest 3.33, smallest over largest 2.5
test meter-3.3 {both k = 1 and both k = 0 words swapped read the same ratio} -body {
    set parts [meter::defaults]
    dict set parts current0 {60e-6 12e-6 36e-6}
    dict set parts current1 {50e-6 10e-6 30e-6}
    dict set parts current2 {200e-6 40e-6 120e-6}
    dict set parts current3 {150e-6 30e-6 90e-6}
    meter::check [meter::measure currents_swapped $parts] {iml1_over_iml0 4.0}
} -result ok

test meter-3.4 {only the k = 1 words swapped read the same ratio} -body {
    set parts [meter::defaults]
    dict set parts current2 {200e-6 40e-6 120e-6}
    dict set parts current3 {150e-6 30e-6 90e-6}
    meter::check [meter::measure k1_swapped $parts] {iml1_over_iml0 4.0}
} -result ok

test meter-3.5 {only the k = 0 words swapped read the same ratio} -body {
    set parts [meter::defaults]
    dict set parts current0 {60e-6 12e-6 36e-6}
    dict set parts current1 {50e-6 10e-6 30e-6}
    meter::check [meter::measure k0_swapped $parts] {iml1_over_iml0 4.0}
} -result ok

test meter-3.6 {doubled largest k = 1 current doubles the ratio to 8} -body {
    set parts [meter::defaults]
    dict set parts current3 {200e-6 80e-6 120e-6}
    meter::check [meter::measure doubled_k1 $parts] [list iml1_over_iml0 [meter::current_ratio $parts]]
} -result ok

# Expect 40/12, since word 1 becomes the smallest k = 0 current
test meter-3.7 {doubled smallest k = 0 current moves the pick to the other word} -body {
    set parts [meter::defaults]
    dict set parts current0 {50e-6 20e-6 30e-6}
    meter::check [meter::measure doubled_k0 $parts] [list iml1_over_iml0 [meter::current_ratio $parts]]
} -result ok

# Expect the window average: the currents before EN and after MLOFF differ by 5 and 3 times
test meter-3.8 {currents outside EN to MLOFF do not count} -body {
    set parts [meter::defaults]
    dict set parts current3 {10e-6 40e-6 1e-6}
    dict set parts current0 {400e-6 10e-6 500e-6}
    meter::check [meter::measure window_currents $parts] {iml1_over_iml0 4.0}
} -result ok

test meter-3.9 {a k = 0 word with no RS current fails with no ratio} -body {
    set parts [meter::defaults]
    dict set parts current1 {0 0 0}
    meter::failure zero_k0 $parts {iml1_over_iml0}
} -result {1 1 {}}

# Expect 30 uA over 12 uA, and the study figures of words 1, 2 and 7 alone
test meter-3.10 {one word in each case reads every figure, as a pattern with a single k = 16 word does} -body {
    set parts [meter::defaults]
    dict set parts k0_words {1}
    dict set parts k1_words {2}
    dict set parts k16_words {7}
    set want [dict merge [meter::study_values $parts] [list iml1_over_iml0 [meter::current_ratio $parts]]]
    list [meter::check [meter::measure single_words $parts] $want] [format %.3f [dict get $want iml1_over_iml0]]
} -result {ok 2.500}

test meter-3.11 {a single k = 0 entry of -1, a pattern without a matching word, fails with no ratio} -body {
    set parts [meter::defaults]
    dict set parts k0_words {-1}
    meter::failure no_k0_single $parts {iml1_over_iml0}
} -result {1 1 {}}

# Study figures

test meter-4.1 {SP, VBIAS and onset figures read their known waveforms} -body {
    set parts [meter::defaults]
    meter::check [meter::measure study $parts] [meter::study_values $parts]
} -result ok

# Expect the hand values of 450 mV, 320 mV, 160 mV, -160 mV and 30 mV
test meter-4.2 {the default study values are the ones written in the waveforms} -body {
    set want [meter::study_values [meter::defaults]]
    lmap name {sp_peak_mv sp_ml1_mv sp_onset_mv onset_margin_mv vbias_kick_mv} {
        format %.3f [dict get $want $name]
    }
} -result {450.000 320.000 160.000 -160.000 30.000}

# Move the largest early SP peak to each of words 6, 7 and 8 in turn
test meter-4.3 {sp_peak_mv reads the largest peak in word 6} -body {
    set parts [meter::defaults]
    dict set parts sp6 {0 0 355 0 405 0.47 455 0 535 0 560 0.9 585 0}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure peak_six $parts] [dict filter $want key sp_peak_mv]] \
        [format %.3f [dict get $want sp_peak_mv]]
} -result {ok 470.000}

test meter-4.4 {sp_peak_mv reads the largest peak in the dummy word 8} -body {
    set parts [meter::defaults]
    dict set parts sp8 {0 0 320 0 355 0.52 390 0}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure peak_dummy $parts] [dict filter $want key sp_peak_mv]] \
        [format %.3f [dict get $want sp_peak_mv]]
} -result {ok 520.000}

# Expect 300 mV; the 900 mV bump in word 6 starts 30 ps after the 200 ps window
test meter-4.5 {SP outside the first 200 ps after EN does not count} -body {
    set parts [meter::defaults]
    dict set parts sp7 {0 0 100 0 200 0.8 290 0}
    dict set parts sp8 {0 0}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure peak_window $parts] [dict filter $want key sp_peak_mv]] \
        [format %.3f [dict get $want sp_peak_mv]]
} -result {ok 300.000}

test meter-4.6 {sp_ml1_mv reads the larger k = 1 peak in word 2} -body {
    set parts [meter::defaults]
    dict set parts sp3 {0 0 1100 0 1200 0.21 1300 0}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure ml1_two $parts] [dict filter $want key sp_ml1_mv onset_margin_mv]] \
        [format %.3f [dict get $want sp_ml1_mv]]
} -result {ok 250.000}

test meter-4.7 {sp_onset_mv reads the smaller onset SP in word 0} -body {
    set parts [meter::defaults]
    dict set parts sp0 {0 0 500 0 1700 0.24}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure onset_zero $parts] [dict filter $want key sp_onset_mv onset_margin_mv]] \
        [format %.3f [dict get $want sp_onset_mv]]
} -result {ok 120.000}

# Raise FB1 through 0.9 VDD at 450 ps before it falls, so a meter that takes the first crossing
# of either sense reads SP1 near 0 mV instead of 160 mV
test meter-4.8 {the onset is FB falling through 0.9 VDD, not rising} -body {
    set v $meter::supply
    set parts [meter::defaults]
    dict set parts fb1 [list 0 0 400 0 500 $v 800 $v 1800 0]
    set want [meter::study_values $parts]
    list [meter::check [meter::measure onset_rising_first $parts] [dict filter $want key sp_onset_mv]] \
        [format %.3f [dict get $want sp_onset_mv]]
} -result {ok 160.000}

# Expect the 40 mV dip, larger than the 15 mV bump
test meter-4.9 {vbias_kick_mv reads a downward kick} -body {
    set parts [meter::defaults]
    dict set parts vbias {0 0.5 1000 0.5 1050 0.515 1100 0.5 1500 0.5 1550 0.46 1600 0.5
        2500 0.5 2550 0.7 2600 0.5}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure kick_down $parts] [dict filter $want key vbias_kick_mv]] \
        [format %.3f [dict get $want vbias_kick_mv]]
} -result {ok 40.000}

# Expect 45 mV up against a 25 mV dip, with the dip first
test meter-4.10 {vbias_kick_mv reads an upward kick after a smaller dip} -body {
    set parts [meter::defaults]
    dict set parts vbias {0 0.5 1000 0.5 1050 0.475 1100 0.5 1500 0.5 1550 0.545 1600 0.5}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure kick_up $parts] [dict filter $want key vbias_kick_mv]] \
        [format %.3f [dict get $want vbias_kick_mv]]
} -result {ok 45.000}

# Expect the kick from the level at EN, 0.6 V, not from 0 V or from the level at the start
test meter-4.11 {vbias_kick_mv measures from VBIAS at EN} -body {
    set parts [meter::defaults]
    dict set parts vbias {0 0.4 200 0.4 250 0.6 1000 0.6 1050 0.62 1100 0.6}
    set want [meter::study_values $parts]
    list [meter::check [meter::measure kick_reference $parts] [dict filter $want key vbias_kick_mv]] \
        [format %.3f [dict get $want vbias_kick_mv]]
} -result {ok 20.000}

# Missing and garbled inputs

test meter-5.1 {missing expected vector fails with no match count} -body {
    set parts [meter::defaults]
    dict set parts expected {}
    meter::failure no_expected $parts {wrong_matches}
} -result {1 1 {}}

# Leave word 7 out of the pattern, so expected[7] does not exist
test meter-5.2 {expected vector of seven words fails with no match count} -body {
    set parts [meter::defaults]
    dict set parts expected {1 1 0 0 0 0 0}
    dict set parts mlso7 [list pwl [list 0 $meter::supply]]
    meter::failure short_expected $parts {wrong_matches}
} -result {1 1 {}}

test meter-5.3 {missing k1_words vector fails with no k = 1 figure} -body {
    set parts [meter::defaults]
    dict set parts k1_words {}
    meter::failure no_k1_words $parts {iml1_over_iml0 sp_ml1_mv onset_margin_mv}
} -result {1 1 {}}

test meter-5.4 {missing k0_words vector fails with no k = 0 figure} -body {
    set parts [meter::defaults]
    dict set parts k0_words {}
    meter::failure no_k0_words $parts {iml1_over_iml0 sp_onset_mv onset_margin_mv}
} -result {1 1 {}}

test meter-5.5 {missing k16_words vector fails with no SP peak} -body {
    set parts [meter::defaults]
    dict set parts k16_words {}
    meter::failure no_k16_words $parts {sp_peak_mv}
} -result {1 1 {}}

test meter-5.6 {missing MLOFF node fails with no match count} -body {
    set parts [meter::defaults]
    dict set parts rename {MLOFF MLOFF_CUT}
    meter::failure no_mloff $parts {wrong_matches t_ml0_ns margin_ps iml1_over_iml0}
} -result {1 1 {}}

# Set word 2 high at both samples, so its own level would count two wrong matches
test meter-5.7 {missing MLSO2 node fails with no match count} -body {
    set parts [meter::defaults]
    dict set parts mlso2 [list pwl [list 0 $meter::supply]]
    dict set parts rename {MLSO2 MLSO2_CUT}
    meter::failure no_mlso2 $parts {wrong_matches}
} -result {1 1 {}}

test meter-5.8 {missing MLSO1 node of a matching word fails with no t_ml0_ns} -body {
    set parts [meter::defaults]
    dict set parts rename {MLSO1 MLSO1_CUT}
    meter::failure no_mlso1 $parts {t_ml0_ns margin_ps}
} -result {1 1 {}}

# Cut ML3, the larger k = 1 word, so a stale drop from word 2 would stand in for it
test meter-5.9 {missing ML3 node fails with no current ratio} -body {
    set parts [meter::defaults]
    dict set parts rename {ML3 ML3_CUT}
    meter::failure no_ml3 $parts {iml1_over_iml0}
} -result {1 1 {}}

test meter-5.10 {missing SP8 node of the dummy word fails with no SP peak} -body {
    set parts [meter::defaults]
    dict set parts rename {SP8 SP8_CUT}
    meter::failure no_sp8 $parts {sp_peak_mv}
} -result {1 1 {}}

test meter-5.11 {missing FB1 node fails with no onset figure} -body {
    set parts [meter::defaults]
    dict set parts rename {FB1 FB1_CUT}
    meter::failure no_fb1 $parts {sp_onset_mv onset_margin_mv}
} -result {1 1 {}}

test meter-5.12 {missing VBIAS node fails with no kick} -body {
    set parts [meter::defaults]
    dict set parts rename {VBIAS VBIAS_CUT}
    meter::failure no_vbias $parts {vbias_kick_mv}
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test meter-5.13 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN EN 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts $meter::figures
} -result {1 1 {}}

# Misspell the transient, so no simulation runs
test meter-5.14 {control block with a garbled transient fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_tran "tran 20p \$&stop_time 0 \$&max_step" "tran 20p"]
    meter::failure garbled_tran $parts $meter::figures
} -result {1 1 {}}

test meter-5.15 {control block cut short fails its measurement} -body {
    set short [meter::cut_control truncated "print wrong_matches"]
    set parts [meter::defaults]
    dict set parts include $short
    meter::figure [meter::run_ngspice [meter::search_deck truncated $parts]] wrong_matches
} -returnCodes error -result {no 'wrong_matches =' line in ngspice output}

test meter-5.16 {a figure that is not a number raises an error} -body {
    meter::figure "t_ml0_ns = nan" t_ml0_ns
} -returnCodes error -result {'t_ml0_ns =' is not a number: nan}

test meter-5.17 {a hex figure raises an error} -body {
    meter::figure "wrong_matches = 0x10" wrong_matches
} -returnCodes error -result {'wrong_matches =' is not a number: 0x10}

test meter-5.18 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Block bench

# Name every inner net as a net of the block's instance xblk, as signoff's flat netlist of a
# block labels them, so that only the probe path finds them
proc meter::block_parts {} {
    set parts [defaults]
    set rename {}
    for {set word 0} {$word <= 8} {incr word} {
        foreach net [list ML$word MLS$word SP$word FB$word] {
            lappend rename $net xblk.$net
        }
    }
    lappend rename VBIAS xblk.VBIAS
    dict set parts rename $rename
    dict set parts settings {{set probe_path = "xblk."}}
    return $parts
}

# Move EN's fall to a given time after MLOFF's crossing at 2005 ps, with the matching words' drive
proc meter::hold_parts {hold} {
    set v $meter::supply
    set parts [defaults]
    set fall [expr {2005 + $hold - 5}]
    set drive [list 0 0 300 0 310 $v $fall $v [expr {$fall + 10}] 0]
    dict set parts en $drive
    dict set parts mlso0 [list rc 1000 400e-15 $drive]
    dict set parts mlso1 [list rc 1000 600e-15 $drive]
    return $parts
}

test meter-6.1 {a probe path reads the block's inner nets as the top level's} -body {
    set top [meter::measure top_level [meter::defaults]]
    set block [meter::measure probe_path [meter::block_parts]]
    set bad {}
    foreach figure $meter::figures {
        if {![meter::near [dict get $block $figure] [dict get $top $figure] 1e-9]} {
            lappend bad "$figure [dict get $block $figure], top level [dict get $top $figure]"
        }
    }
    expr {[llength $bad] ? [join $bad {; }] : "ok"}
} -result ok

test meter-6.2 {inner nets of the block without the probe path fail with no figure} -body {
    set parts [meter::block_parts]
    dict set parts settings {}
    meter::failure no_probe_path $parts $meter::figures
} -result {1 1 {}}

test meter-6.3 {a deck without .csparam search_stop and search_max_step fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts timing {}
    meter::failure no_timing $parts $meter::figures
} -result {1 1 {}}

test meter-6.4 {a zero step cap fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts timing {22.9n 0}
    meter::failure zero_step $parts $meter::figures
} -result {1 1 {}}

# Expect the run to go through 8.2 ns, as the block's timing sets, and EN to fall at 7.3 ns
test meter-6.5 {EN falling 5.05 ns after MLOFF holds long enough} -body {
    set parts [meter::hold_parts 5050]
    dict set parts timing {8.2n 40p}
    meter::check [meter::measure hold_above $parts] {wrong_matches 0}
} -result ok

test meter-6.6 {EN falling 4.95 ns after MLOFF fails after printing the figures} -body {
    set parts [meter::hold_parts 4950]
    dict set parts timing {8.2n 40p}
    meter::failure hold_below $parts {wrong_matches t_ml0_ns}
} -result {1 1 {wrong_matches t_ml0_ns}}

# The default SP peak is 450 mV in word 7 and the VBIAS kick 30 mV
test meter-6.7 {an SP peak 1 mV under the bench's limit passes} -body {
    set parts [meter::defaults]
    dict set parts settings {{set sp_peak_limit_mv = 451}}
    meter::check [meter::measure peak_under $parts] {sp_peak_mv 450}
} -result ok

test meter-6.8 {an SP peak 1 mV over the bench's limit fails after printing the figures} -body {
    set parts [meter::defaults]
    dict set parts settings {{set sp_peak_limit_mv = 449}}
    meter::failure peak_over $parts {sp_peak_mv vbias_kick_mv}
} -result {1 1 {sp_peak_mv vbias_kick_mv}}

test meter-6.9 {a VBIAS kick 0.1 mV under the bench's limit passes} -body {
    set parts [meter::defaults]
    dict set parts settings {{set vbias_kick_limit_mv = 30.1}}
    meter::check [meter::measure kick_under $parts] {vbias_kick_mv 30}
} -result ok

test meter-6.10 {a VBIAS kick 0.1 mV over the bench's limit fails after printing the figures} -body {
    set parts [meter::defaults]
    dict set parts settings {{set vbias_kick_limit_mv = 29.9}}
    meter::failure kick_over $parts {sp_peak_mv vbias_kick_mv}
} -result {1 1 {sp_peak_mv vbias_kick_mv}}

# Put the larger peak in word 6 and then in the dummy, with the limit between the two peaks
test meter-6.11 {the SP limit judges the larger peak, in word 6 or in the dummy} -body {
    set results {}
    foreach {name six eight} {larger_six 0.47 0.38 larger_dummy 0.3 0.47} {
        set parts [meter::defaults]
        dict set parts sp6 [list 0 0 355 0 405 $six 455 0]
        dict set parts sp7 {0 0}
        dict set parts sp8 [list 0 0 320 0 355 $eight 390 0]
        dict set parts settings {{set sp_peak_limit_mv = 460}}
        lappend results [meter::failure $name $parts {sp_peak_mv}]
    }
    set results
} -result {{1 1 sp_peak_mv} {1 1 sp_peak_mv}}

test meter-6.12 {an SP limit that is not a number fails} -body {
    set parts [meter::defaults]
    dict set parts settings {{set sp_peak_limit_mv = none}}
    lrange [meter::failure garbled_peak_limit $parts {sp_peak_mv}] 0 1
} -result {1 1}

test meter-6.13 {a negative VBIAS limit fails after the kick is printed} -body {
    set parts [meter::defaults]
    dict set parts settings {{set vbias_kick_limit_mv = -5}}
    meter::failure negative_kick_limit $parts {vbias_kick_mv}
} -result {1 1 vbias_kick_mv}

# Block bench wiring

test meter-7.1 {the block bench includes the block, its timing and this control block} -body {
    set found {}
    foreach line [split [meter::slurp [file join $meter::root benches search_block.inc]] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {tcam8x16_dut.inc search_block_timing.inc search.control}

test meter-7.2 {the block bench probes xdut and holds SP to 300 mV and VBIAS to 5 mV} -body {
    set text [meter::slurp [file join $meter::root benches search_block.inc]]
    regexp -all -inline -line {^set\s+\S+\s*=.*$} $text
} -result {{set probe_path = "xdut."} {set sp_peak_limit_mv = 300} {set vbias_kick_limit_mv = 5}}

test meter-7.3 {the block's timing raises EN 0.5 ns after SLEN is high, holds EN to 8 ns and runs 8.2 ns at a 40 ps cap} -body {
    set text [meter::slurp [file join $meter::root benches search_block_timing.inc]]
    list [regexp -all -inline -line {^V(?:slen|en) .*$} $text] [regexp -all -inline -line {^\.csparam .*$} $text]
} -result {{{Vslen SLEN 0 PWL(0 0 100p 0 150p {vdd})} {Ven EN 0 PWL(0 0 650p 0 700p {vdd} 8n {vdd} 8.05n 0)}} {{.csparam search_stop=8.2n search_max_step=40p}}}

test meter-7.4 {the block decks run the shared body after their pattern, with word 3 at the supply or 42 mV above it} -body {
    set found {}
    foreach deck {search.sp search_offset.sp search_three.sp} {
        set text [meter::slurp [file join $meter::root benches $deck]]
        lappend found [regexp -all -inline -line {^\.(?:param|include)\s.*$} $text]
    }
    set found
} -result {{{.param ml3_offset=0} {.include $ROOT/benches/search_pattern_block.inc} {.include $ROOT/benches/search_block.inc}} {{.param ml3_offset=42m} {.include $ROOT/benches/search_pattern_block.inc} {.include $ROOT/benches/search_block.inc}} {{.param ml3_offset=0} {.include $ROOT/benches/search_three_pattern_block.inc} {.include $ROOT/benches/search_block.inc}}}

test meter-7.5 {the block body feeds only word 3 through the offset} -body {
    set text [meter::slurp [file join $meter::root benches search_block.inc]]
    regexp -all -inline -line {^Vml\d\s.*ml3_offset.*$} $text
} -result {{Vml3 VDDML3 0 {vdd+ml3_offset}}}

test meter-7.6 {the block under test drives one sg13g2_inv_1 input from each output, on an uncounted supply} -body {
    set text [meter::slurp [file join $meter::root benches tcam8x16_dut.inc]]
    set loads {}
    foreach {line input supply} [regexp -all -inline -line {^Xload\d\s+\S+\s+(\S+)\s+(\S+)\s+0\s+sg13g2_inv_1$} $text] {
        lappend loads $input $supply
    }
    list $loads [regexp -all -inline -line {^Vload\s.*$} $text]
} -result {{MLSO0 VDDLOAD MLSO1 VDDLOAD MLSO2 VDDLOAD MLSO3 VDDLOAD MLSO4 VDDLOAD MLSO5 VDDLOAD MLSO6 VDDLOAD MLSO7 VDDLOAD MLOFF VDDLOAD} {{Vload VDDLOAD 0 {vdd}}}}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
