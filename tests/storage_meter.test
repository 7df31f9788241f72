# Storage bench meter test

# Run the storage bench's own control block on a known behavioural cell, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable control [file join $root benches storage.control]
    variable bench   [file join $root benches storage.sp]
    variable latch   [file join $root tests cases storage_latch.sp]
    variable rundir  [file join $root build tests storage_meter]
    variable supply  1.2
    variable slot    2500
    variable figures {write_failures read_flips read_margin_mv write_margin_mv}
    variable nodes   {d0 d0b d1 d1b}

    # Allow for the interpolation of the N-curve over 4 mV steps, and for the 2 mV steps of
    # the write sweep, which reads the first point past the trip
    variable read_tol  0.05
    variable write_tol 2.05
}

# Start a fresh run folder
file delete -force $meter::rundir
file mkdir $meter::rundir

# Load the shared helpers
source [file join [file dirname [info script]] meter.tcl]

# Read a whole file
proc meter::slurp {path} {
    if {![file isfile $path]} {
        error "file not found: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Write a file into the run folder
proc meter::write_file {name text} {
    variable rundir
    set path [file join $rundir $name]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# Read the operation vectors that the bench composes
proc meter::bench_vectors {} {
    variable bench
    set vectors [dict create]
    foreach line [split [slurp $bench] \n] {
        if {[regexp {^\s*compose\s+(\w+)\s+values\s+(.*)$} $line -> name values]} {
            dict set vectors $name [string trim $values]
        }
        if {[regexp {^\s*let\s+storage_stop\s*=\s*(\S+)\s*$} $line -> stop]} {
            dict set vectors storage_stop $stop
        }
    }
    return $vectors
}

# Known cell

# Default known deck
# The schedule is the bench's, one operation of {cell write value} in each 2.5 ns slot.
# Each node's curve is {k a b c g}: I = k (V - a)(V - b)(V - c) + g (vdd - bit line) out of it.
# A write moves its node 600 ps into the slot, 75 ps after the word line's half-supply rise.
proc meter::defaults {} {
    dict create \
        operations {{0 1 1} {1 1 0} {0 0 1} {1 0 0} {0 1 0} {1 1 1} {0 0 0} {1 0 1} {0 1 1} {1 1 0}} \
        initial {0 1.2} \
        reached {} \
        events {} \
        driven {} \
        unprecharged {} \
        pulses {} \
        stop 25000 \
        curves {
            d0 {1e-3 0.1 0.5 1.2 200e-6}
            d0b {1e-3 0.1 0.5 1.2 200e-6}
            d1 {1e-3 0.1 0.5 1.2 200e-6}
            d1b {1e-3 0.1 0.5 1.2 200e-6}
        } \
        vectors {} \
        latch_map {} \
        extra {}
}

# Format a PWL source from time (ps) and value pairs, with an optional DC value
proc meter::pwl_source {name node points {dc ""}} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}p $value"
    }
    set lines {}
    set rest $pairs
    set first "$name $node 0 [expr {$dc eq "" ? "" : "dc $dc "}]PWL("
    while {[llength $rest] > 8} {
        lappend lines "$first[join [lrange $rest 0 7] { }]"
        set rest [lrange $rest 8 end]
        set first "+ "
    }
    lappend lines "$first[join $rest { }])"
    return $lines
}

# Turn moves {start end level} into PWL points from an initial level
proc meter::wave {initial moves} {
    set points [list 0 $initial]
    set level $initial
    foreach move [lsort -real -index 0 $moves] {
        lassign $move start end to
        lappend points $start $level $end $to
        set level $to
    }
    return $points
}

# Work out every stimulus and target wave of a known deck
proc meter::stimulus {parts} {
    variable supply
    variable slot
    set v $supply
    set moves [dict create wl0 {} wl1 {} bl {} blb {} td0 {} td1 {}]
    set index 0
    foreach operation [dict get $parts operations] {
        lassign $operation cell write value
        set t [expr {$index*$slot}]

        # Pulse the word line
        dict lappend moves wl$cell [list [expr {$t + 500}] [expr {$t + 550}] $v] \
            [list [expr {$t + 1000}] [expr {$t + 1050}] 0]

        # Drive the data of a write, or leave a read's lines low when a case asks
        if {$write} {
            set data $value
            if {[dict exists $parts driven $index]} {
                set data [dict get $parts driven $index]
            }
            set low [expr {$data ? "blb" : "bl"}]
            dict lappend moves $low [list [expr {$t + 200}] [expr {$t + 250}] 0] \
                [list [expr {$t + 1300}] [expr {$t + 1350}] $v]
        } elseif {$index in [dict get $parts unprecharged]} {
            dict lappend moves bl [list [expr {$t + 200}] [expr {$t + 250}] 0] \
                [list [expr {$t + 1300}] [expr {$t + 1350}] $v]
        }

        # Move the storage node
        set reached {}
        if {$write} {
            set reached [list 600 [expr {$value*$v}]]
        }
        if {[dict exists $parts reached $index]} {
            set reached [dict get $parts reached $index]
        }
        foreach {offset level} $reached {
            dict lappend moves td$cell [list [expr {$t + $offset}] [expr {$t + $offset + 20}] $level]
        }
        incr index
    }

    # Add a case's own moves and pulses
    foreach event [dict get $parts events] {
        lassign $event cell time level
        dict lappend moves td$cell [list $time [expr {$time + 20}] $level]
    }
    foreach pulse [dict get $parts pulses] {
        lassign $pulse cell time
        dict lappend moves wl$cell [list $time [expr {$time + 50}] $v] \
            [list [expr {$time + 500}] [expr {$time + 550}] 0]
    }
    lassign [dict get $parts initial] d0 d1
    dict create \
        wl0 [wave 0 [dict get $moves wl0]] wl1 [wave 0 [dict get $moves wl1]] \
        bl [wave $v [dict get $moves bl]] blb [wave $v [dict get $moves blb]] \
        td0 [wave $d0 [dict get $moves td0]] td1 [wave $d1 [dict get $moves td1]]
}

# Build a storage deck from the parts around the control block
proc meter::storage_deck {name parts} {
    variable supply
    variable control
    variable latch
    variable nodes
    set v $supply
    set waves [stimulus $parts]
    set lines [list "storage meter test $name" ""]

    # Supply the known cell and flag the transient
    # TRAN reads 1 V in the transient, whose operating point takes the PWL value at 0, and 0 V in DC.
    lappend lines "Vdd VDD 0 $v" "Vtran TRAN 0 dc 0 PWL(0 1 1 1)"

    # Drive the word lines, the bit lines and the targets
    lappend lines {*}[pwl_source Vwl0 WL0 [dict get $waves wl0] $v]
    lappend lines {*}[pwl_source Vwl1 WL1 [dict get $waves wl1] $v]
    lappend lines {*}[pwl_source Vdrive_bl BL [dict get $waves bl] $v]
    lappend lines {*}[pwl_source Vdrive_blb BLB [dict get $waves blb] $v]
    lappend lines {*}[pwl_source Vtarget_d0 TD0 [dict get $waves td0]]
    lappend lines {*}[pwl_source Vtarget_d1 TD1 [dict get $waves td1]]

    # Place the known cell with its curves
    set parameters {}
    foreach node $nodes {
        lassign [dict get $parts curves $node] k a b c g
        lappend parameters "+ k_$node=$k a_$node=$a b_$node=$b c_$node=$c g_$node=$g"
    }
    lappend lines "Xdut BL BLB WL0 WL1 VDD TRAN TD0 TD1 storage_latch" {*}$parameters

    # Force the nodes as the bench does, each through its own sense source
    lappend lines "Vforce FORCE 0 dc 0"
    foreach node $nodes {
        set tap FORCE_[string toupper $node]
        lappend lines "Vsense_$node $tap FORCE 0" "Rforce_$node $tap xdut.$node 1e15"
    }
    lappend lines {*}[dict get $parts extra]

    # Take the known cell, changed where a case asks
    set cell_file $latch
    if {[llength [dict get $parts latch_map]]} {
        set text [slurp $latch]
        set changed [string map [dict get $parts latch_map] $text]
        if {$changed eq $text} {
            error "the case changes nothing in the known cell"
        }
        set cell_file [write_file $name.cell $changed]
    }
    lappend lines ".include $cell_file"

    # Name the operations, then measure
    set vectors [dict create storage_cells {} storage_writes {} storage_values {}]
    foreach operation [dict get $parts operations] {
        lassign $operation cell write value
        dict lappend vectors storage_cells $cell
        dict lappend vectors storage_writes $write
        dict lappend vectors storage_values $value
    }
    dict set vectors storage_stop "[dict get $parts stop]p"
    set vectors [dict merge $vectors [dict get $parts vectors]]
    lappend lines "" ".control"
    dict for {vector values} $vectors {
        if {$values eq ""} {continue}
        if {$vector eq "storage_stop"} {
            lappend lines "let storage_stop = $values"
        } else {
            lappend lines "compose $vector values $values"
        }
    }
    lappend lines ".endc" ".include $control" "" ".end"
    return [write_file $name.sp [join $lines \n]]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    variable figures
    puts "storage meter: running $name"
    set out [run_ngspice [storage_deck $name $parts]]
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Describe a failing run: exit status, figures of the named kinds printed, last error line
# A loud failure reads {1 {} {Error: ...}}, with the message of the check that stopped it, which
# comes after any message of ngspice's own about the same fault.
proc meter::failure {name parts kinds} {
    puts "storage meter: running $name, which must fail"
    lassign [attempt [storage_deck $name $parts]] status out
    set printed {}
    foreach kind $kinds {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    set reason {}
    foreach {- line} [regexp -all -inline -line {^\s*(Error\M.*?)\s*$} $out] {
        set reason $line
    }
    list [expr {$status != 0}] $printed $reason
}

# Check named figures against hand values
# Take the counts exactly, the read margin within its tolerance, and the write margin at most one
# sweep step below the hand value.
proc meter::check {got want} {
    variable read_tol
    variable write_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        switch -- $name {
            write_failures - read_flips {set ok [expr {$reading == $value}]}
            read_margin_mv {set ok [expr {abs($reading - $value) <= $read_tol}]}
            write_margin_mv {
                set ok [expr {$reading <= $value + $read_tol && $reading >= $value - $write_tol}]
            }
            default {error "no tolerance for $name"}
        }
        if {!$ok} {lappend bad "$name $reading, want $value"}
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Hand values

# Find the greatest pull-up of the cubic between b and c
# The local extreme of (V - a)(V - b)(V - c) between b and c is at the larger root of
# 3 V^2 - 2 (a + b + c) V + (a b + b c + c a).
proc meter::pull_up {k a b c} {
    set sum [expr {$a + $b + $c}]
    set pairs [expr {$a*$b + $b*$c + $c*$a}]
    set peak [expr {($sum + sqrt($sum*$sum - 3.0*$pairs))/3.0}]
    expr {-$k*($peak - $a)*($peak - $b)*($peak - $c)}
}

# Work out both margins of the known cell, in mV
proc meter::margins {parts} {
    variable supply
    variable nodes
    set read 1e9
    set write 1e9
    foreach node $nodes {
        lassign [dict get $parts curves $node] k a b c g
        set read [expr {min($read, 1000.0*($b - $a))}]
        set write [expr {min($write, 1000.0*($supply - [pull_up $k $a $b $c]/$g))}]
    }
    dict create read_margin_mv $read write_margin_mv $write
}

# Set one node's curve
proc meter::with_curve {parts node curve} {
    dict set parts curves $node $curve
    return $parts
}

# Tool and wiring

test meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test meter-0.2 {bench includes this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {storage.control}

# Keep the known deck on the bench's own schedule
test meter-0.3 {the default schedule is the bench's} -body {
    set parts [meter::defaults]
    set want [dict create storage_cells {} storage_writes {} storage_values {}]
    foreach operation [dict get $parts operations] {
        lassign $operation cell write value
        dict lappend want storage_cells $cell
        dict lappend want storage_writes $write
        dict lappend want storage_values $value
    }
    dict set want storage_stop "[expr {[dict get $parts stop]/1000}]n"
    set got [meter::bench_vectors]
    expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}
} -result 1

test meter-0.4 {default known deck runs clean and prints every figure} -body {
    expr {[dict keys [meter::measure default [meter::defaults]]] eq $meter::figures}
} -result 1

# Expect 400 mV from b - a, and 1200 - 96.43/0.2 = 717.8 mV from the pull-up P = 96.43 uA,
# which peaks at 0.921 V
test meter-0.5 {the default hand values are 400 mV and 717.8 mV} -body {
    lmap value [dict values [meter::margins [meter::defaults]]] {format %.1f $value}
} -result {400.0 717.8}

# Keep the known deck's force wiring on the bench's own
test meter-0.6 {the bench forces each node through a sense source of its own} -body {
    set problems {}
    set text [meter::slurp $meter::bench]
    foreach node $meter::nodes {
        set tap FORCE_[string toupper $node]
        if {![regexp -nocase -line "^Vsense_$node\\s+$tap\\s+FORCE\\s+0\\s*\$" $text]} {
            lappend problems "no sense source of $node"
        }
        if {![regexp -nocase -line "^Rforce_$node\\s+$tap\\s+xdut\\.$node\\s+1e15\\s*\$" $text]} {
            lappend problems "no force resistor of $node"
        }
    }
    expr {[llength $problems] ? $problems : "ok"}
} -result ok

# Write failures

test meter-1.1 {every write landing reads no failure and no flip} -body {
    meter::check [meter::measure right [meter::defaults]] {write_failures 0 read_flips 0}
} -result ok

# Stop the write of 1 into D0 in slot 0 10 mV short of half supply
test meter-1.2 {a write of 1 ending 10 mV under half supply counts one failure} -body {
    set parts [meter::defaults]
    dict set parts reached 0 {600 0.59}
    meter::check [meter::measure write_one_short $parts] {write_failures 1 read_flips 0}
} -result ok

test meter-1.3 {a write of 1 ending 10 mV over half supply counts none} -body {
    set parts [meter::defaults]
    dict set parts reached 0 {600 0.61}
    meter::check [meter::measure write_one_over $parts] {write_failures 0 read_flips 0}
} -result ok

# Stop the write of 0 into D0 in slot 4 10 mV over half supply
test meter-1.4 {a write of 0 ending 10 mV over half supply counts one failure} -body {
    set parts [meter::defaults]
    dict set parts reached 4 {600 0.61}
    meter::check [meter::measure write_zero_short $parts] {write_failures 1 read_flips 0}
} -result ok

test meter-1.5 {a write of 0 ending 10 mV under half supply counts none} -body {
    set parts [meter::defaults]
    dict set parts reached 4 {600 0.59}
    meter::check [meter::measure write_zero_under $parts] {write_failures 0 read_flips 0}
} -result ok

# Move D0 in the write of slot 0 from 1905 ps or from 2105 ps into the slot, 20 ps long, so it
# lands 100 ps before or starts 80 ps after the check, 1 ns past the word line's fall at 1025 ps
test meter-1.6 {a write landing just before the check counts none} -body {
    set parts [meter::defaults]
    dict set parts reached 0 {1905 1.2}
    meter::check [meter::measure write_late_in $parts] {write_failures 0}
} -result ok

test meter-1.7 {a write landing just after the check counts one failure} -body {
    set parts [meter::defaults]
    dict set parts reached 0 {2105 1.2}
    meter::check [meter::measure write_late_out $parts] {write_failures 1}
} -result ok

# Miss the writes of 0 into D1 in slot 1 and into D0 in slot 4, leaving both nodes at 1
test meter-1.8 {two missed writes count two failures} -body {
    set parts [meter::defaults]
    dict set parts reached 1 {600 1.2}
    dict set parts reached 4 {600 1.2}
    meter::check [meter::measure two_misses $parts] {write_failures 2 read_flips 0}
} -result ok

# Read flips

# Raise D1, which holds 0, to 10 mV over half supply in the read of slot 3
test meter-2.1 {a read of 0 that ends 10 mV over half supply counts one flip} -body {
    set parts [meter::defaults]
    dict set parts reached 3 {600 0.61}
    meter::check [meter::measure read_zero_flips $parts] {write_failures 0 read_flips 1}
} -result ok

test meter-2.2 {a read of 0 that ends 10 mV under half supply counts none} -body {
    set parts [meter::defaults]
    dict set parts reached 3 {600 0.59}
    meter::check [meter::measure read_zero_holds $parts] {write_failures 0 read_flips 0}
} -result ok

# Drop D0, which holds 1, in the read of slot 2
test meter-2.3 {a read of 1 that ends 10 mV under half supply counts one flip} -body {
    set parts [meter::defaults]
    dict set parts reached 2 {600 0.59}
    meter::check [meter::measure read_one_flips $parts] {write_failures 0 read_flips 1}
} -result ok

test meter-2.4 {a read of 1 that ends 10 mV over half supply counts none} -body {
    set parts [meter::defaults]
    dict set parts reached 2 {600 0.61}
    meter::check [meter::measure read_one_holds $parts] {write_failures 0 read_flips 0}
} -result ok

# Disturb D1 to 1 V in slot 3 and let it recover 1905 ps or 2105 ps into the slot
test meter-2.5 {a disturbance that recovers before the check counts no flip} -body {
    set parts [meter::defaults]
    dict set parts reached 3 {600 1.0 1905 0}
    meter::check [meter::measure disturb_recovers $parts] {read_flips 0}
} -result ok

test meter-2.6 {a disturbance that lasts past the check counts one flip} -body {
    set parts [meter::defaults]
    dict set parts reached 3 {600 1.0 2105 0}
    meter::check [meter::measure disturb_lasts $parts] {read_flips 1}
} -result ok

# Flip both reads of D0 and the last read of D1
test meter-2.7 {three flipped reads count three} -body {
    set parts [meter::defaults]
    dict set parts reached 2 {600 0}
    dict set parts reached 6 {600 1.2}
    dict set parts reached 7 {600 0}
    dict set parts reached 4 {}
    meter::check [meter::measure three_flips $parts] {write_failures 0 read_flips 3}
} -result ok

# Read margin

test meter-3.1 {read_margin_mv reads b - a of the default curves} -body {
    set parts [meter::defaults]
    meter::check [meter::measure read_default $parts] [dict filter [meter::margins $parts] key read_margin_mv]
} -result ok

# Narrow the stored 0 of D0 to 350 mV and the stored 0 of D1 to 370 mV, then the reverse
test meter-3.2 {read_margin_mv takes D0 when D0 is the worse cell} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.1 0.45 1.2 200e-6}]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.47 1.2 200e-6}]
    set want [dict filter [meter::margins $parts] key read_margin_mv]
    list [meter::check [meter::measure read_cell0_worse $parts] $want] [dict get $want read_margin_mv]
} -result {ok 350.0}

test meter-3.3 {read_margin_mv takes D1 when D1 is the worse cell} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.1 0.47 1.2 200e-6}]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.45 1.2 200e-6}]
    set want [dict filter [meter::margins $parts] key read_margin_mv]
    list [meter::check [meter::measure read_cell1_worse $parts] $want] [dict get $want read_margin_mv]
} -result {ok 350.0}

# Raise the stable point of d0b, the stored 1 of D0, to 150 mV against d0 at 370 mV, then the reverse
test meter-3.4 {read_margin_mv takes the stored 1 when it is the worse value} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.1 0.47 1.2 200e-6}]
    set parts [meter::with_curve $parts d0b {1e-3 0.15 0.5 1.2 200e-6}]
    set want [dict filter [meter::margins $parts] key read_margin_mv]
    list [meter::check [meter::measure read_one_worse $parts] $want] [dict get $want read_margin_mv]
} -result {ok 350.0}

test meter-3.5 {read_margin_mv takes the stored 0 when it is the worse value} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.15 0.5 1.2 200e-6}]
    set parts [meter::with_curve $parts d0b {1e-3 0.1 0.47 1.2 200e-6}]
    set want [dict filter [meter::margins $parts] key read_margin_mv]
    list [meter::check [meter::measure read_zero_worse $parts] $want] [dict get $want read_margin_mv]
} -result {ok 350.0}

# Put c at 0.9 V, so that c - b (400 mV) exceeds b - a (300 mV) on every node but differs
# from it; a meter taking the wrong pair of crossings reads 400 mV
test meter-3.6 {read_margin_mv takes the first two crossings, not the last two} -body {
    set parts [meter::defaults]
    foreach node $meter::nodes {
        set parts [meter::with_curve $parts $node {1e-3 0.2 0.5 0.9 200e-6}]
    }
    set want [dict filter [meter::margins $parts] key read_margin_mv]
    list [meter::check [meter::measure read_first_pair $parts] $want] [dict get $want read_margin_mv]
} -result {ok 300.0}

# Write margin

test meter-4.1 {write_margin_mv reads vdd - P/g of the default curves} -body {
    set parts [meter::defaults]
    meter::check [meter::measure write_default $parts] [dict filter [meter::margins $parts] key write_margin_mv]
} -result ok

# Weaken the pull-down of d0 to 150 uA/V (trip 557 mV) and of d1 to 170 uA/V (trip 633 mV),
# then the reverse
test meter-4.2 {write_margin_mv takes D0 when D0 is the worse cell} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.1 0.5 1.2 150e-6}]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.5 1.2 170e-6}]
    set want [dict filter [meter::margins $parts] key write_margin_mv]
    list [meter::check [meter::measure write_cell0_worse $parts] $want] \
        [format %.1f [dict get $want write_margin_mv]]
} -result {ok 557.1}

test meter-4.3 {write_margin_mv takes D1 when D1 is the worse cell} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0 {1e-3 0.1 0.5 1.2 170e-6}]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.5 1.2 150e-6}]
    set want [dict filter [meter::margins $parts] key write_margin_mv]
    list [meter::check [meter::measure write_cell1_worse $parts] $want] \
        [format %.1f [dict get $want write_margin_mv]]
} -result {ok 557.1}

# Weaken the BLB side of D1, which a write of 1 pulls down, then its BL side
test meter-4.4 {write_margin_mv takes the write of 1 when it is the worse value} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.5 1.2 170e-6}]
    set parts [meter::with_curve $parts d1b {1e-3 0.1 0.5 1.2 150e-6}]
    set want [dict filter [meter::margins $parts] key write_margin_mv]
    list [meter::check [meter::measure write_one_worse $parts] $want] \
        [format %.1f [dict get $want write_margin_mv]]
} -result {ok 557.1}

test meter-4.5 {write_margin_mv takes the write of 0 when it is the worse value} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d1 {1e-3 0.1 0.5 1.2 150e-6}]
    set parts [meter::with_curve $parts d1b {1e-3 0.1 0.5 1.2 170e-6}]
    set want [dict filter [meter::margins $parts] key write_margin_mv]
    list [meter::check [meter::measure write_zero_worse $parts] $want] \
        [format %.1f [dict get $want write_margin_mv]]
} -result {ok 557.1}

# Double k on d0b, so P doubles and its trip falls to 1200 - 964.3 = 235.7 mV
test meter-4.6 {a stronger pull-up lowers the write trip as vdd - P/g} -body {
    set parts [meter::defaults]
    set parts [meter::with_curve $parts d0b {2e-3 0.1 0.5 1.2 200e-6}]
    set want [dict filter [meter::margins $parts] key write_margin_mv]
    list [meter::check [meter::measure write_strong_pull_up $parts] $want] \
        [format %.1f [dict get $want write_margin_mv]]
} -result {ok 235.7}

# Missing and garbled inputs

# Weaken d1's pull-down to 50 uA/V, so P/g is 1.93 V and no bit-line level flips it
test meter-5.1 {a write sweep that never flips fails with no write margin} -body {
    set parts [meter::with_curve [meter::defaults] d1 {1e-3 0.1 0.5 1.2 50e-6}]
    meter::failure never_flips $parts {write_margin_mv}
} -result {1 {} {Error: the write sweep of node d1 never flips it}}

# Move c of d0b to 1.45 V, past the sweep's end at vdd + 100 mV
test meter-5.2 {an N-curve with two zero crossings fails with no read margin} -body {
    set parts [meter::with_curve [meter::defaults] d0b {1e-3 0.1 0.5 1.45 200e-6}]
    meter::failure two_crossings $parts {read_margin_mv write_margin_mv}
} -result {1 {} {Error: the N-curve of node d0b has 2 zero crossings, not three}}

# Join b and c at 0.501 V, off the sweep's grid, so the curve touches zero there without crossing
test meter-5.3 {an N-curve with one zero crossing fails with no read margin} -body {
    set parts [meter::with_curve [meter::defaults] d1 {1e-3 0.1 0.501 0.501 200e-6}]
    meter::failure one_crossing $parts {read_margin_mv write_margin_mv}
} -result {1 {} {Error: the N-curve of node d1 has 1 zero crossings, not three}}

# Turn the curve of d0 over, so its first crossing is unstable
test meter-5.4 {an N-curve of the wrong sense fails with no read margin} -body {
    set parts [meter::with_curve [meter::defaults] d0 {-1e-3 0.1 0.5 1.2 200e-6}]
    meter::failure wrong_sense $parts {read_margin_mv write_margin_mv}
} -result {1 {} {Error: the N-curve of node d0 has the wrong sense}}

# Take the hold switches out, so the write sweep starts from the fresh operating point
test meter-5.5 {a write sweep that starts from no stored 1 fails with no write margin} -body {
    set parts [meter::defaults]
    dict set parts latch_map {"Shold_d0 VDD d0 BL VDD hold_switch" ""}
    meter::failure no_hold $parts {write_margin_mv}
} -result {1 {} {Error: the write sweep of node d0 does not start from a stored 1}}

# Rename d1b inside the known cell, so the bench's force resistor makes a dangling xdut.d1b
test meter-5.6 {a missing storage node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts latch_map {
        "TD1B d1b" "TD1B d1x" "Bcell_d1b d1b" "Bcell_d1b d1x" "v(d1b)" "v(d1x)"
        "Cnode_d1b d1b" "Cnode_d1b d1x" "VDD d1b BLB" "VDD d1x BLB"
    }
    meter::failure missing_node $parts $meter::figures
} -result {1 {} {Error: the N-curve of node d1b carries no current}}

test meter-5.7 {a missing storage_values vector fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vectors storage_values {}
    meter::failure no_values $parts $meter::figures
} -result {1 {} {Error: storage_writes or storage_values does not match storage_cells}}

test meter-5.8 {a missing storage_stop fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vectors storage_stop {}
    meter::failure no_stop $parts $meter::figures
} -result {1 {} {Error: the deck gives no storage_stop}}

# Put 0 on BL in the write of 1 in slot 0, against storage_values
test meter-5.9 {bit lines that disagree with storage_values fail with no figure} -body {
    set parts [meter::defaults]
    dict set parts driven 0 0
    dict set parts reached 0 {600 0}
    meter::failure wrong_data $parts $meter::figures
} -result {1 {} {Error: the bit lines of operation 0 do not carry the value 1 of storage_values}}

test meter-5.10 {a read from bit lines that are not precharged fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts unprecharged {3}
    meter::failure not_precharged $parts $meter::figures
} -result {1 {} {Error: the bit lines are not precharged when operation 3 reads}}

# Add a sixth WL0 pulse at 24 ns, after the last check of D0
test meter-5.11 {a word-line pulse with no operation fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts pulses {{0 24000}}
    dict set parts stop 25000
    meter::failure extra_pulse $parts $meter::figures
} -result {1 {} {Error: WL0 has 6 pulses for 5 operations}}

# Stop at 24 ns, before the last check at 24.525 ns
test meter-5.12 {a run that ends before the last check fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts stop 24000
    meter::failure short_run $parts $meter::figures
} -result {1 {} {Error: the run ends before operation 9 is checked}}

# Lose D1's 1 at 15 ns, between the write of slot 5 and the read of slot 7, with no write failing
test meter-5.13 {a cell that loses its value between operations fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts events {{1 15000 0}}
    meter::failure lost_value $parts $meter::figures
} -result {1 {} {Error: D1 does not hold the value 1 when operation 7 reads it}}

# Start D0 at mid-supply, as a node that the cell lacks would float
test meter-5.14 {a storage cell at mid-supply before the first operation fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts initial {0.6 1.2}
    meter::failure mid_supply $parts $meter::figures
} -result {1 {} {Error: D0 holds no full level before the first operation}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test meter-5.15 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN TRAN 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts $meter::figures
} -result {1 {} {Error: incomplete or empty netlist}}

test meter-5.16 {a figure that is not a number raises an error} -body {
    meter::figure "read_margin_mv = nan" read_margin_mv
} -returnCodes error -result {'read_margin_mv =' is not a number: nan}

test meter-5.17 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
