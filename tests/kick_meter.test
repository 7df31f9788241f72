# Bias line kick bench meter test

# Run the kick bench's own control block on known line steps, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches kick.control]
    variable bench   [file join $root benches kick.sp]
    variable rundir  [file join $root build tests kick_meter]
    variable supply  1.2
    variable lines   {vbias vfb vres}
    variable figures {vbias_kick_mv vfb_kick_mv vres_kick_mv kick_mv vbias_search_mv vfb_search_mv vres_search_mv}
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
# Known steps

# Format a PWL source from time (ps) and value pairs
proc meter::pwl_source {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    return "$name $node 0 PWL([join $pairs { }])"
}

# Turn a line's level and moves into PWL points
# Each move {time offset} ramps the line over 50 ps from its last value to level + offset.
proc meter::line_points {level moves} {
    set points [list 0 $level]
    set last $level
    foreach {time offset} $moves {
        set value [expr {$level + $offset}]
        lappend points $time $last [expr {$time + 50}] $value
        set last $value
    }
    return $points
}

# Default known circuit
# EN rises 2000-2050 ps as in the bench, so the edge starts at 2001 ps, where EN passes 2 %
# of the supply, the edge window ends at 2301 ps and the search window at 3501 ps. In the edge
# window VBIAS rises by 3 mV, VFB falls by 2 mV and VRES rises by 1 mV. In the search window
# VBIAS returns and rises by 4 mV, VFB returns and rises by 7 mV, and VRES rises to 20 mV.
# No ramp crosses a window's end. A line given as "" has no source, so that a case can build
# it from extra elements.
proc meter::defaults {} {
    dict create \
        en {0 0 2000 0 2050 1.2} \
        vbias {0.49 {2100 0.003 2200 0 2600 0.004}} \
        vfb {0.355 {2150 -0.002 2250 0 2700 0.007}} \
        vres {0.62 {2200 0.001 2800 0.020}} \
        rename {} \
        extra {} \
        include {}
}

# Build a kick deck from the parts around the control block
proc meter::kick_deck {name parts} {
    variable supply
    variable control
    variable lines
    set netlist [list "kick meter test $name" ""]

    # Add the supply, the enable and the lines
    lappend netlist "Vsa VDDSA 0 $supply"
    lappend netlist [pwl_source Ven EN [dict get $parts en]]
    foreach line $lines {
        set spec [dict get $parts $line]
        if {$spec ne ""} {
            lassign $spec level moves
            lappend netlist [pwl_source V$line [string toupper $line] [line_points $level $moves]]
        }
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

# Interpolate PWL points at a time in ps
proc meter::pwl_value {points time} {
    set previous_time ""
    foreach {point_time value} $points {
        if {$time <= $point_time} {
            if {$previous_time eq "" || $point_time == $previous_time} {return $value}
            set fraction [expr {($time - $previous_time)/double($point_time - $previous_time)}]
            return [expr {$previous_value + $fraction*($value - $previous_value)}]
        }
        set previous_time $point_time
        set previous_value $value
    }
    return $previous_value
}

# Find where EN passes 2 % of the supply, in ps
proc meter::edge_time {parts} {
    variable supply
    set level [expr {0.02*$supply}]
    set previous ""
    foreach {time value} [dict get $parts en] {
        if {$previous ne "" && $previous_value < $level && $value >= $level} {
            return [expr {$previous + ($level - $previous_value)/($value - $previous_value)*($time - $previous)}]
        }
        set previous $time
        set previous_value $value
    }
    error "EN never passes 2 % of the supply"
}

# Find a PWL line's largest move in mV from its value at the edge up to a window's end
# A PWL line has its extremes at its points, so take the points in the window and the window's end.
proc meter::largest_move {points edge window_end} {
    set before [pwl_value $points $edge]
    set move [expr {abs([pwl_value $points $window_end] - $before)}]
    foreach {time value} $points {
        if {$time >= $edge && $time <= $window_end} {
            set move [expr {max($move, abs($value - $before))}]
        }
    }
    return [expr {1e3*$move}]
}

# Work out each line's kick over the 300 ps edge window and search move over the 1.5 ns search window
proc meter::hand_values {parts} {
    variable lines
    set edge [edge_time $parts]
    set want [dict create]
    set largest 0.0
    foreach line $lines {
        lassign [dict get $parts $line] level moves
        set points [line_points $level $moves]
        set kick [largest_move $points $edge [expr {$edge + 300}]]
        dict set want ${line}_kick_mv $kick
        dict set want ${line}_search_mv [largest_move $points $edge [expr {$edge + 1500}]]
        set largest [expr {max($largest, $kick)}]
    }
    dict set want kick_mv $largest
    return $want
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "kick meter: running $name"
    set out [run_ngspice [kick_deck $name $parts]]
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
    puts "kick meter: running $name, which must fail"
    lassign [attempt [kick_deck $name $parts]] status out
    set printed {}
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" $out]} {lappend printed $figure}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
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

# Measure and check in one step
proc meter::verify {name parts} {
    check [measure $name $parts] [hand_values $parts]
}

# Format the hand values for a result
proc meter::rounded {want} {
    lmap figure $meter::figures {format %.3f [dict get $want $figure]}
}

# Tool and wiring

test kick-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test kick-0.2 {bench includes this control block only} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {kick.control}

test kick-0.3 {bench starts the search at 2 ns with a 50 ps edge and sinks the pin currents} -body {
    set text [meter::slurp $meter::bench]
    regexp -all -inline -nocase -line {^\s*(?:Ven|Vrst|Vswoff|XL|Ibias|Ifb|Vpd)\s+.*$} $text
} -result {{Ibias IBIAS 0 5u} {Ifb IFB 0 15u} {Vpd PD 0 0} {Ven EN 0 PWL(0 0 2n 0 2.05n {vdd})}\
    {XL MLOFF EN SRCOFF SWOFF RST VDDSA 0 srcoff_latch}}

# Expect each MLSA's XB on S and SP on D of its word, its own VDDML and its line's load
# The dummy word's MLSA drives MLOFF into the latch.
test kick-0.4 {bench places nine MLSAs on the bank with the extracted line loads} -body {
    set text [meter::slurp $meter::bench]
    set placed 0
    set loads {}
    foreach word {0 1 2 3 4 5 6 7 8} {
        set output [expr {$word == 8 ? "MLOFF" : "MLSO$word"}]
        incr placed [regexp -nocase -line "^XS$word ML$word $output EN RST SWOFF VDDML$word VDDSA 0\
            VBIAS VFB VRES S$word D$word MLS$word FB$word mlsa_af\$" $text]
        incr placed [regexp -nocase -line "^Vml$word VDDML$word 0 \\{vdd\\}\$" $text]
        regexp -nocase -line "^Cml$word ML$word 0 (\\S+)\$" $text -> load
        lappend loads $load
    }
    list $placed $loads [regexp -nocase {Xbank VDDSA 0 IBIAS IFB PD VBIAS VFB VRES S0 S1 S2 S3 S4 S5 S6 S7 S8\s+\+ D0 D1 D2 D3 D4 D5 D6 D7 D8 bias_bank} $text]
} -result {18 {39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 39.6f 69f} 1}

test kick-0.5 {control block runs a 4 ns transient with 20 ps steps on one thread} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    list [lsearch -all -inline -regexp $lines {^\s*set\s+num_threads}] \
        [lsearch -all -inline -regexp $lines {^\s*(op|tran|dc|ac|noise)\M}]
} -result {{{set num_threads=1}} {{tran 20p 4n 0 20p}}}

test kick-0.6 {control block sets a 300 ps edge window and a 1.5 ns search window} -body {
    set lines [split [meter::extract_control $meter::control] \n]
    lsearch -all -inline -regexp $lines {^\s*let\s+\w+_window\M}
} -result {{let edge_window = 300p} {let search_window = 1.5n}}

test kick-0.7 {default known deck runs clean and prints all seven figures} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {vbias_kick_mv vfb_kick_mv vres_kick_mv kick_mv vbias_search_mv vfb_search_mv vres_search_mv}

# Moves against known steps

# Take the largest kick from the kicks alone, since VRES's 20 mV search move is larger than any of them
test kick-1.1 {known steps read kicks of 3, 2 and 1 mV and search moves of 4, 7 and 20 mV} -body {
    set parts [meter::defaults]
    set want [meter::hand_values $parts]
    list [meter::verify known $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 4.000 7.000 20.000}}

test kick-1.2 {VFB kicked more than VBIAS is the largest} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.002 2200 0}}
    dict set parts vfb {0.355 {2100 0.006 2200 0}}
    set want [meter::hand_values $parts]
    list [meter::verify vfb_largest $parts] [meter::rounded $want]
} -result {ok {2.000 6.000 1.000 6.000 2.000 6.000 20.000}}

test kick-1.3 {VBIAS kicked more than VFB is the largest} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.006 2200 0}}
    dict set parts vfb {0.355 {2100 0.002 2200 0}}
    set want [meter::hand_values $parts]
    list [meter::verify vbias_largest $parts] [meter::rounded $want]
} -result {ok {6.000 2.000 1.000 6.000 6.000 2.000 20.000}}

test kick-1.4 {a line 2 mV up, then 6 mV down reads 6 mV} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2050 0.002 2150 -0.006 2250 0}}
    set want [meter::hand_values $parts]
    list [meter::verify up_then_down $parts] [meter::rounded $want]
} -result {ok {6.000 2.000 1.000 6.000 6.000 7.000 20.000}}

test kick-1.5 {a line 2 mV down, then 6 mV up reads 6 mV} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2050 -0.002 2150 0.006 2250 0}}
    set want [meter::hand_values $parts]
    list [meter::verify down_then_up $parts] [meter::rounded $want]
} -result {ok {6.000 2.000 1.000 6.000 6.000 7.000 20.000}}

test kick-1.6 {a line 1 mV up at the edge, then 9 mV down in the search reads 9 mV} -body {
    set parts [meter::defaults]
    dict set parts vres {0.62 {2200 0.001 2800 -0.009}}
    set want [meter::hand_values $parts]
    list [meter::verify search_down $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 4.000 7.000 9.000}}

# Windows

# Step VBIAS by 10 mV at 2250-2300 ps, which ends 1 ps before the edge window ends at 2301 ps
test kick-2.1 {a step 250 ps after the edge counts in the kick and the search move} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.003 2200 0 2250 0.01 2600 0.004}}
    set want [meter::hand_values $parts]
    list [meter::verify edge_window_end $parts] [meter::rounded $want]
} -result {ok {10.000 2.000 1.000 10.000 10.000 7.000 20.000}}

# Step VBIAS by 10 mV at 2350-2400 ps, which starts 49 ps after the edge window ends
test kick-2.2 {a step 350 ps after the edge counts in the search move only} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.003 2200 0 2350 0.01 2600 0.004}}
    set want [meter::hand_values $parts]
    list [meter::verify after_edge_window $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 10.000 7.000 20.000}}

# Step VBIAS by 10 mV at 3450-3500 ps, which ends 1 ps before the search window ends at 3501 ps
test kick-2.3 {a step 1.45 ns after the edge counts in the search move only} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.003 2200 0 2600 0.004 3450 0.01}}
    set want [meter::hand_values $parts]
    list [meter::verify search_window_end $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 10.000 7.000 20.000}}

# Step VBIAS by 50 mV at 3550-3600 ps, which starts 49 ps after the search window ends
test kick-2.4 {a step 1.55 ns after the edge counts in neither} -body {
    set parts [meter::defaults]
    dict set parts vbias {0.49 {2100 0.003 2200 0 2600 0.004 3550 0.05}}
    set want [meter::hand_values $parts]
    list [meter::verify after_search_window $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 4.000 7.000 20.000}}

# Couple EN's 1.2 V step through 1 fF into VBIAS with 99 fF to ground, so the line steps by 12 mV.
# The edge starts at 2 % of EN, where the line has already moved 0.24 mV, so both moves read
# 0.98 of 12 mV. The 1 GOhm feed loses 1.5e-5 of the step over the search window.
test kick-2.5 {a capacitive divider reads its share of EN's step after the edge starts} -body {
    set parts [meter::defaults]
    dict set parts vbias {}
    dict set parts extra {"Vref REF 0 0.49" "Rfeed REF VBIAS 1G" "Ccouple EN VBIAS 1f" "Cline VBIAS 0 99f"}
    set got [meter::measure divider $parts]
    set want [meter::hand_values [dict replace $parts vbias {0.49 {}}]]
    set share [expr {0.98*1.2*1e3*1.0/100.0}]
    dict set want vbias_kick_mv $share
    dict set want vbias_search_mv $share
    dict set want kick_mv $share
    list [meter::check $got $want 1e-4] [format %.3f $share]
} -result {ok 11.760}

# Quiet start

# Drift VFB by 0.09 mV over 1100-1150 ps, inside the ns before the edge; both moves are from the new level
test kick-3.1 {a line that moves 0.09 mV before the edge passes} -body {
    set parts [meter::defaults]
    dict set parts vfb {0.355 {1100 0.00009 2150 -0.002 2250 0.00009 2700 0.007}}
    set want [meter::hand_values $parts]
    list [meter::verify quiet_drift_small $parts] [meter::rounded $want]
} -result {ok {3.000 2.090 1.000 3.000 4.000 6.910 20.000}}

test kick-3.2 {a line that moves 0.11 mV before the edge fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vfb {0.355 {1100 0.00011 2150 -0.002 2250 0.00011 2700 0.007}}
    meter::failure quiet_drift_large $parts
} -result {1 1 {}}

# Move VRES by 5 mV at 500-550 ps, before the quiet ns that starts at 1001 ps
test kick-3.3 {a move before the quiet nanosecond does not count} -body {
    set parts [meter::defaults]
    dict set parts vres {0.62 {500 0.005 2200 0.006 2800 0.025}}
    set want [meter::hand_values $parts]
    list [meter::verify early_move $parts] [meter::rounded $want]
} -result {ok {3.000 2.000 1.000 3.000 4.000 7.000 20.000}}

# Raise EN at 1050-1100 ps, so the edge starts at 1051 ps with 1.051 ns of quiet before it
test kick-3.4 {EN rising 1.05 ns into the run passes} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 1050 0 1100 1.2}
    dict set parts vbias {0.49 {1150 0.003 1250 0 1650 0.004}}
    dict set parts vfb {0.355 {1200 -0.002 1300 0 1750 0.007}}
    dict set parts vres {0.62 {1250 0.001 1850 0.020}}
    meter::verify early_edge $parts
} -result ok

test kick-3.5 {EN rising 0.95 ns into the run fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 950 0 1000 1.2}
    meter::failure too_early_edge $parts
} -result {1 1 {}}

# Run length

# Raise EN at 2490-2540 ps, so the search window ends at 3.991 ns within the 4 ns run
test kick-4.1 {a search window that ends 9 ps before the run's end passes} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 2490 0 2540 1.2}
    dict set parts vbias {0.49 {2590 0.003 2690 0 3090 0.004}}
    dict set parts vfb {0.355 {2640 -0.002 2740 0 3190 0.007}}
    dict set parts vres {0.62 {2690 0.001 3290 0.020}}
    meter::verify late_edge $parts
} -result ok

# Raise EN at 2510-2560 ps, so the edge window ends at 2.811 ns and the search window at 4.011 ns
# Look for the run length's own error, since a measure past the run's end would fail as well.
test kick-4.2 {a search window that ends 11 ps after the run's end fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en {0 0 2510 0 2560 1.2}
    set result [meter::failure too_late_edge $parts]
    set log [meter::slurp [file join $meter::rundir too_late_edge.log]]
    lappend result [regexp -line {^Error: the run ends before the search window$} $log]
} -result {1 1 {} 1}

# Missing and garbled inputs

test kick-5.1 {missing VBIAS node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VBIAS VBIAS_CUT}
    meter::failure no_vbias $parts
} -result {1 1 {}}

test kick-5.2 {missing VFB node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VFB VFB_CUT}
    meter::failure no_vfb $parts
} -result {1 1 {}}

test kick-5.3 {missing VRES node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VRES VRES_CUT}
    meter::failure no_vres $parts
} -result {1 1 {}}

test kick-5.4 {missing VDDSA node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VDDSA VDDSA_CUT}
    meter::failure no_vddsa $parts
} -result {1 1 {}}

test kick-5.5 {EN that never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts en {0 0}
    meter::failure no_enable $parts
} -result {1 1 {}}

test kick-5.6 {missing EN node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {EN EN_CUT}
    meter::failure no_en_node $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test kick-5.7 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDDSA BROKEN EN 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test kick-5.8 {control block cut short fails its measurement} -body {
    set parts [meter::defaults]
    dict set parts include [meter::cut_control truncated "print kick_mv"]
    meter::figure [meter::run_ngspice [meter::kick_deck truncated $parts]] kick_mv
} -returnCodes error -result {no 'kick_mv =' line in ngspice output}

test kick-5.9 {a figure that is not a number raises an error} -body {
    meter::figure "kick_mv = nan" kick_mv
} -returnCodes error -result {'kick_mv =' is not a number: nan}

test kick-5.10 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
