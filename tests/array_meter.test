# Array bench meter test

# Run the array bench's own control block on forced bit lines, no kit models
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

namespace eval meter {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable control   [file join $root benches array.control]
    variable bench     [file join $root benches array.sp]
    variable stimulus  [file join $root benches array_stimulus.inc]
    variable generator [file join $root tools array_stimulus.tcl]
    variable netlist   [file join $root cells tcam_array.spice]
    variable cases     [file join $root tests cases]
    variable rundir    [file join $root build tests array_meter]
    variable supply    1.2
    variable figures   {errors min_read_split_mv write_cycles read_cycles}
    variable split_tol 1e-3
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

# Known bit lines

# Format a PWL voltage source from time (ps) and value pairs, eight pairs to a line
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

# Name a row's word line
proc meter::word_line {row} {
    return "WL[expr {$row % 2}]_[expr {$row / 2}]"
}

# Make the default bits of a read
# The bits vary with row and column, so a meter that reads the wrong column or row counts errors.
proc meter::default_bits {row} {
    set bits {}
    for {set column 0} {$column < 16} {incr column} {
        lappend bits [expr {(5*$row + 3*$column) % 7 < 3}]
    }
    return $bits
}

# Default known circuit
# Writes of 500 ps and reads of 600 ps from 200 ps on, as the stimulus times them. The word line of
# a read rises 100 ps to 200 ps after its start, so the meter samples 350 ps after the start.
# The forced split is 600 mV with the expected sign from 150 ps to 500 ps of each read.
# Rows 0 to 15 are written, then row 3 again, then rows 0 to 15 are read: 17 writes, 16 reads.
proc meter::defaults {} {
    set reads {}
    for {set row 0} {$row < 16} {incr row} {lappend reads $row}
    dict create \
        writes [concat $reads 3] \
        reads $reads \
        magnitude {} \
        wrong {} \
        phases {} \
        timing {} \
        extra_pulses {} \
        held {} \
        vectors {} \
        rename {} \
        extra {} \
        include {}
}

# Find a read's split magnitude of a column, in V
proc meter::magnitude {parts read column} {
    set magnitudes [dict get $parts magnitude]
    if {[dict exists $magnitudes "$read $column"]} {
        return [dict get $magnitudes "$read $column"]
    }
    return 0.6
}

# Find the signed splits of a read, BL minus BLB in V
proc meter::splits {parts read} {
    set row [lindex [dict get $parts reads] $read]
    set splits {}
    set column 0
    foreach bit [default_bits $row] {
        set sign [expr {$bit ? 1 : -1}]
        if {"$read $column" in [dict get $parts wrong]} {
            set sign [expr {-$sign}]
        }
        lappend splits [expr {$sign*[magnitude $parts $read $column]}]
        incr column
    }
    return $splits
}

# Find a read's word-line timing, in ps after its start
proc meter::read_timing {parts read} {
    set timing {rise 100 fall 400 precharge 500}
    if {[dict exists [dict get $parts timing] $read]} {
        set timing [dict merge $timing [dict get [dict get $parts timing] $read]]
    }
    return $timing
}

# Work out the start of every write and read, in ps
proc meter::schedule {parts} {
    set start 200
    set write_starts {}
    foreach row [dict get $parts writes] {
        lappend write_starts $start
        incr start 500
    }
    set read_starts {}
    foreach row [dict get $parts reads] {
        lappend read_starts $start
        incr start 600
    }
    list $write_starts $read_starts $start
}

# Build a deck from the parts around the control block
# Ideal sources stand for the array: they force each bit line to VDD, or below it by the split.
proc meter::array_deck {name parts} {
    variable supply
    variable control
    set v $supply
    lassign [schedule $parts] write_starts read_starts stop
    set lines [list "array meter test $name" "" "Vdd VDD 0 $v"]

    # Collect the word-line pulses and the release of the bit lines
    set pulses [dict create]
    foreach row [dict get $parts writes] start $write_starts {
        dict lappend pulses $row [list [expr {$start + 100}] [expr {$start + 300}]]
    }
    set drive {0 1}
    set read 0
    foreach row [dict get $parts reads] start $read_starts {
        set timing [read_timing $parts $read]
        dict lappend pulses $row [list [expr {$start + [dict get $timing rise]}] \
            [expr {$start + [dict get $timing fall]}]]
        if {$read ni [dict get $parts held]} {
            set precharge [expr {$start + [dict get $timing precharge]}]
            lappend drive $start 1 [expr {$start + 100}] 0 $precharge 0 [expr {$precharge + 100}] 1
        }
        incr read
    }
    foreach {read row} [dict get $parts extra_pulses] {
        set start [lindex $read_starts $read]
        dict lappend pulses $row [list [expr {$start + 100}] [expr {$start + 400}]]
    }

    # Drive DRIVE and the word lines
    lappend lines {*}[pwl_source Vdrive DRIVE $drive]
    for {set row 0} {$row < 16} {incr row} {
        set points {0 0}
        if {[dict exists $pulses $row]} {
            foreach pulse [lsort -integer -index 0 [dict get $pulses $row]] {
                lassign $pulse rise fall
                lappend points $rise 0 [expr {$rise + 100}] $v $fall $v [expr {$fall + 100}] 0
            }
        }
        lappend lines {*}[pwl_source V[word_line $row] [word_line $row] $points]
    }

    # Force the bit lines
    # Each phase holds its splits from its first to its last time, and the lines ramp between phases.
    for {set column 0} {$column < 16} {incr column} {
        set bl [list 0 $v]
        set blb [list 0 $v]
        set read 0
        foreach start $read_starts {
            set phases [list [list 150 500 [splits $parts $read]]]
            if {[dict exists [dict get $parts phases] $read]} {
                set phases [dict get [dict get $parts phases] $read]
            }
            lappend bl [expr {$start + 100}] $v
            lappend blb [expr {$start + 100}] $v
            set last 0
            foreach phase $phases {
                lassign $phase from to splits
                set split [lindex $splits $column]
                set bl_level [expr {$v - max(0.0, -$split)}]
                set blb_level [expr {$v - max(0.0, $split)}]
                lappend bl [expr {$start + $from}] $bl_level [expr {$start + $to}] $bl_level
                lappend blb [expr {$start + $from}] $blb_level [expr {$start + $to}] $blb_level
                set last $to
            }
            lappend bl [expr {$start + $last + 50}] $v
            lappend blb [expr {$start + $last + 50}] $v
            incr read
        }
        lappend lines {*}[pwl_source Vbl$column BL$column $bl]
        lappend lines {*}[pwl_source Vblb$column BLB$column $blb]
    }
    lappend lines {*}[dict get $parts extra]

    # Rename nodes that a case leaves out
    set netlist {}
    foreach line $lines {
        foreach {from to} [dict get $parts rename] {
            set line [regsub -all -nocase "\\m$from\\M" $line $to]
        }
        lappend netlist $line
    }

    # Name the reads, then the measurements
    set bits {}
    foreach row [dict get $parts reads] {
        lappend bits {*}[default_bits $row]
    }
    set vectors [dict create \
        read_rows "compose read_rows values [dict get $parts reads]" \
        read_starts "compose read_starts values [lmap time $read_starts {format %de-12 $time}]" \
        read_bits "compose read_bits values $bits" \
        read_window "let read_window = 600e-12" \
        stop_time "let stop_time = [format %de-12 $stop]"]
    set vectors [dict merge $vectors [dict get $parts vectors]]
    lappend netlist "" ".control"
    dict for {vector line} $vectors {
        if {$line ne ""} {lappend netlist $line}
    }
    lappend netlist ".endc"
    set include [dict get $parts include]
    if {$include eq ""} {set include $control}
    lappend netlist ".include $include" "" ".end"
    return [write_deck $name [join $netlist \n]]
}

# Read the stimulus's vectors
proc meter::stimulus_vectors {path} {
    set text [slurp $path]
    set vectors [dict create]
    foreach name {read_rows read_starts read_bits} {
        if {![regexp -line "^compose $name values (.*)\$" $text -> values]} {
            error "no $name in $path"
        }
        dict set vectors $name $values
    }
    foreach name {read_window stop_time} {
        if {![regexp -line "^let $name = (\\S+)\$" $text -> value]} {
            error "no $name in $path"
        }
        dict set vectors $name $value
    }
    return $vectors
}

# Build a deck around the committed stimulus
# Ideal sources force each bit line to the expected data with a split of 600 mV from 150 ps to
# 500 ps after each read's start, and hold it at VDD through the writes.
proc meter::stimulus_deck {name} {
    variable supply
    variable stimulus
    variable control
    set v $supply
    set vectors [stimulus_vectors $stimulus]
    set lines [list "array meter test $name" "" ".param vdd=$v" "Vdd VDD 0 $v"]
    set starts [lmap time [dict get $vectors read_starts] {expr {round($time*1e12)}}]
    set bits [dict get $vectors read_bits]
    for {set column 0} {$column < 16} {incr column} {
        set bl [list 0 $v]
        set blb [list 0 $v]
        set read 0
        foreach start $starts {
            set bit [lindex $bits [expr {16*$read + $column}]]
            set bl_level [expr {$bit ? $v : $v - 0.6}]
            set blb_level [expr {$bit ? $v - 0.6 : $v}]
            lappend bl [expr {$start + 100}] $v [expr {$start + 150}] $bl_level \
                [expr {$start + 500}] $bl_level [expr {$start + 550}] $v
            lappend blb [expr {$start + 100}] $v [expr {$start + 150}] $blb_level \
                [expr {$start + 500}] $blb_level [expr {$start + 550}] $v
            incr read
        }
        lappend lines {*}[pwl_source Vforce_bl$column BL$column $bl]
        lappend lines {*}[pwl_source Vforce_blb$column BLB$column $blb]
    }
    lappend lines ".include $stimulus" ".include $control" "" ".end"
    return [write_deck $name [join $lines \n]]
}

# Running ngspice

# Run ngspice and demand a clean run
# Read one printed figure
# Read all figures of a run as a dict
proc meter::figures_of {out} {
    variable figures
    set got [dict create]
    foreach figure $figures {
        dict set got $figure [figure $out $figure]
    }
    return $got
}

# Measure a known deck, all figures as a dict
proc meter::measure {name parts} {
    figures_of [run_ngspice [array_deck $name $parts]]
}

# Describe a failing run: exit status, error line, figures printed
# A loud failure reads {1 1 {}}.
proc meter::failure {name parts} {
    variable figures
    lassign [attempt [array_deck $name $parts]] status out
    set printed {}
    foreach kind $figures {
        if {[regexp -line "^\\s*$kind\\s*=" $out]} {lappend printed $kind}
    }
    list [expr {$status != 0}] [regexp -line {^\s*Error\M} $out] $printed
}

# Check named figures against hand values
# Take the counts exactly and the split within its tolerance in mV.
proc meter::check {got want} {
    variable split_tol
    set bad {}
    dict for {name value} $want {
        set reading [dict get $got $name]
        if {$name eq "min_read_split_mv"} {
            set ok [expr {abs($reading - $value) <= $split_tol}]
        } else {
            set ok [expr {$reading == $value}]
        }
        if {!$ok} {lappend bad "$name $reading, want $value"}
    }
    if {[llength $bad]} {return [join $bad {; }]}
    return ok
}

# Evaluate a PWL waveform at a time, in ps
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

# Read the stimulus's sources as PWL points in ps and V
# A B source's pwl() of time lists its corners as the arguments after time.
proc meter::stimulus_sources {path} {
    variable supply
    set text [regsub -all {\n\+} [slurp $path] " "]
    set sources [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B(\S+)\s+(\S+)\s+0\s+V\s*=\s*pwl\(time,(.*)\)\s*$} $line -> - node body]} {
            set points {}
            foreach {time value} [split [string map [list "\{vdd\}" $supply " " ""] $body] ,] {
                lappend points [expr {[string map {p ""} $time] + 0.0}] [expr {$value + 0.0}]
            }
            dict set sources $node $points
        } elseif {[regexp {^V(\S+)\s+(\S+)\s+0\s+(\S+)\s*$} $line -> - node value]} {
            dict set sources $node [list 0 [expr {[string map [list "\{vdd\}" $supply] $value] + 0.0}]]
        }
    }
    return $sources
}

# Tool and wiring

test array_meter-0.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test array_meter-0.2 {bench includes the stimulus and this control block} -body {
    set found {}
    foreach line [split [meter::slurp $meter::bench] \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/benches/(\S+)$} [string trim $line] -> file]} {
            lappend found $file
        }
    }
    set found
} -result {array_stimulus.inc array.control}

test array_meter-0.3 {control block runs to the stimulus's end with the step capped at 30 ps} -body {
    regexp -all -inline -nocase -line {^\s*tran\s+.*$} [meter::extract_control $meter::control]
} -result {{tran 10p $&stop_time 0 30p}}

# Compare the deck's instance with the subcircuit's ports, VSS on node 0
test array_meter-0.4 {bench connects every tcam_array port to the net of its name} -body {
    set netlist [regsub -all {\n\+} [meter::slurp $meter::netlist] " "]
    regexp -line {^\.subckt\s+tcam_array\s+(.*)$} $netlist -> ports
    set deck [regsub -all {\n\+} [meter::slurp $meter::bench] " "]
    regexp -line {^Xdut\s+(.*)\s+tcam_array\s*$} $deck -> nets
    set want [lmap port $ports {expr {$port eq "VSS" ? "0" : $port}}]
    expr {[string toupper [join $nets]] eq [string toupper [join $want]] ? "ok" : "nets {$nets}"}
} -result ok

test array_meter-0.5 {committed benches/array_stimulus.inc equals a fresh array_stimulus run} -body {
    set fresh [file join $meter::rundir fresh_stimulus.inc]
    exec [info nameofexecutable] $meter::generator $fresh
    expr {[meter::slurp $fresh] eq [meter::slurp $meter::stimulus]}
} -result 1

test array_meter-0.6 {default known deck runs clean and prints every figure} -body {
    dict keys [meter::measure default [meter::defaults]]
} -result {errors min_read_split_mv write_cycles read_cycles}

# Error count

test array_meter-1.1 {right bits in every read count no error} -body {
    meter::check [meter::measure right [meter::defaults]] {errors 0 min_read_split_mv 600}
} -result ok

test array_meter-1.2 {one wrong bit, just past the limit of 0, counts 1} -body {
    set parts [meter::defaults]
    dict set parts wrong {{6 9}}
    meter::check [meter::measure one_wrong $parts] {errors 1}
} -result ok

# Expect 5: two in read 2, one each in reads 7, 11 and 13
test array_meter-1.3 {five wrong bits over four reads count 5} -body {
    set parts [meter::defaults]
    dict set parts wrong {{2 3} {2 4} {7 0} {11 15} {13 8}}
    meter::check [meter::measure several_wrong $parts] {errors 5}
} -result ok

test array_meter-1.4 {a wrong bit in column 0 of the first read, row 0 of word 0, counts 1} -body {
    set parts [meter::defaults]
    dict set parts wrong {{0 0}}
    meter::check [meter::measure first_wrong $parts] {errors 1}
} -result ok

test array_meter-1.5 {a wrong bit in column 15 of the last read, row 15 of word 7, counts 1} -body {
    set parts [meter::defaults]
    dict set parts wrong {{15 15}}
    meter::check [meter::measure last_wrong $parts] {errors 1}
} -result ok

test array_meter-1.6 {wrong bits in the first and the last read count 2} -body {
    set parts [meter::defaults]
    dict set parts wrong {{0 0} {15 15}}
    meter::check [meter::measure first_last_wrong $parts] {errors 2}
} -result ok

# Invert every split, so a meter that takes BLB above BL as a 1 reads no error
test array_meter-1.7 {every bit inverted counts 256} -body {
    set parts [meter::defaults]
    set wrong {}
    for {set read 0} {$read < 16} {incr read} {
        for {set column 0} {$column < 16} {incr column} {lappend wrong "$read $column"}
    }
    dict set parts wrong $wrong
    meter::check [meter::measure all_wrong $parts] {errors 256}
} -result ok

# Sense threshold

test array_meter-1.8 {a right split of 49 mV, just under the 50 mV threshold, counts 1} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{4 6} 0.049}
    meter::check [meter::measure under_threshold $parts] {errors 1 min_read_split_mv 49}
} -result ok

test array_meter-1.9 {a right split of 51 mV, just over the threshold, counts no error} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{4 6} 0.051}
    meter::check [meter::measure over_threshold $parts] {errors 0 min_read_split_mv 51}
} -result ok

test array_meter-1.10 {a wrong split of 49 mV counts 1, not 2} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{4 6} 0.049}
    dict set parts wrong {{4 6}}
    meter::check [meter::measure under_threshold_wrong $parts] {errors 1}
} -result ok

# Reads that cannot be checked

# Pulse WL of row 5 through read 2 as well, which also adds a read pulse
test array_meter-1.11 {a second word line high at the sample counts 1} -body {
    set parts [meter::defaults]
    dict set parts extra_pulses {2 5}
    meter::check [meter::measure two_lines $parts] {errors 1 read_cycles 17}
} -result ok

test array_meter-1.12 {bit lines still driven at the sample of read 7 count 1} -body {
    set parts [meter::defaults]
    dict set parts held {7}
    meter::check [meter::measure held_drive $parts] {errors 1 read_cycles 15 write_cycles 18}
} -result ok

# Raise the last read's word line at 480 ps, so its sample at 730 ps is past the 600 ps window,
# keep the bit lines released and the right bits there until 900 ps, and run 400 ps longer
test array_meter-1.13 {a sample after the read's window counts 1} -body {
    set parts [meter::defaults]
    lassign [meter::schedule $parts] - - stop
    dict set parts timing {15 {rise 480 fall 800 precharge 800}}
    set bits [meter::splits $parts 15]
    dict set parts phases [list 15 [list [list 150 900 $bits]]]
    dict set parts vectors [list stop_time "let stop_time = [expr {$stop + 400}]e-12"]
    meter::check [meter::measure late_sample $parts] {errors 1}
} -result ok

# Sample time

# Hold the right splits only from 310 ps to 390 ps of each read and inverted ones outside,
# so a sample at the word line's start (300 ps) or end (400 ps) of rise plus 200 ps counts 256
proc meter::windowed {parts rise} {
    set centre [expr {$rise + 50 + 200}]
    set phases {}
    for {set read 0} {$read < [llength [dict get $parts reads]]} {incr read} {
        set right [splits $parts $read]
        set inverted [lmap split $right {expr {-$split}}]
        lappend phases $read [list \
            [list 150 [expr {$centre - 50}] $inverted] \
            [list [expr {$centre - 40}] [expr {$centre + 40}] $right] \
            [list [expr {$centre + 50}] [expr {$centre + 150}] $inverted]]
    }
    dict set parts phases $phases
    return $parts
}

test array_meter-1.14 {bits that are right only 40 ps around the sample count no error} -body {
    set parts [meter::windowed [meter::defaults] 100]
    meter::check [meter::measure sample_window $parts] {errors 0 min_read_split_mv 600}
} -result ok

# Move every read's word line 100 ps later, so a sample at a fixed 350 ps counts 256
test array_meter-1.15 {the sample follows the word line: 100 ps later rises count no error} -body {
    set parts [meter::defaults]
    set timing {}
    for {set read 0} {$read < 16} {incr read} {lappend timing $read {rise 200 fall 500}}
    dict set parts timing $timing
    set parts [meter::windowed $parts 200]
    meter::check [meter::measure moved_sample $parts] {errors 0}
} -result ok

# Least split

test array_meter-2.1 {min_read_split_mv reads 300 mV in the first read against 400 mV in the last} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{0 0} 0.3 {15 15} 0.4}
    meter::check [meter::measure least_first $parts] {min_read_split_mv 300}
} -result ok

test array_meter-2.2 {min_read_split_mv reads 300 mV in the last read against 400 mV in the first} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{0 0} 0.4 {15 15} 0.3}
    meter::check [meter::measure least_last $parts] {min_read_split_mv 300}
} -result ok

test array_meter-2.3 {a wrong bit's split of 200 mV is the least split} -body {
    set parts [meter::defaults]
    dict set parts magnitude {{9 2} 0.2 {3 5} 0.25}
    dict set parts wrong {{9 2}}
    meter::check [meter::measure least_wrong $parts] {errors 1 min_read_split_mv 200}
} -result ok

# Take 100 mV splits before and after the 80 ps around the sample
test array_meter-2.4 {smaller splits away from the sample do not count} -body {
    set parts [meter::defaults]
    set phases {}
    for {set read 0} {$read < 16} {incr read} {
        set right [meter::splits $parts $read]
        set small [lmap split $right {expr {$split/6.0}}]
        lappend phases $read [list [list 150 300 $small] [list 310 390 $right] [list 400 500 $small]]
    }
    dict set parts phases $phases
    meter::check [meter::measure small_elsewhere $parts] {errors 0 min_read_split_mv 600}
} -result ok

# Cycle counts

test array_meter-3.1 {17 word-line pulses with the bit lines driven and 16 released count as such} -body {
    meter::check [meter::measure counts [meter::defaults]] {write_cycles 17 read_cycles 16}
} -result ok

test array_meter-3.2 {four more reads count 20 read cycles} -body {
    set parts [meter::defaults]
    dict set parts reads [concat [dict get $parts reads] 0 1 2 3]
    meter::check [meter::measure more_reads $parts] {errors 0 write_cycles 17 read_cycles 20}
} -result ok

test array_meter-3.3 {the committed stimulus with right bits reads no error in 32 writes and 32 reads} -body {
    set got [meter::figures_of [meter::run_ngspice [meter::stimulus_deck committed]]]
    meter::check $got {errors 0 min_read_split_mv 600 write_cycles 32 read_cycles 32}
} -result ok

# Missing and garbled inputs

test array_meter-4.1 {missing read_rows fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vectors {read_rows {}}
    meter::failure no_read_rows $parts
} -result {1 1 {}}

test array_meter-4.2 {fifteen bits for each read fails with no figure} -body {
    set parts [meter::defaults]
    set bits [lrepeat [expr {15*16}] 1]
    dict set parts vectors [list read_bits "compose read_bits values $bits"]
    meter::failure short_bits $parts
} -result {1 1 {}}

test array_meter-4.3 {a start missing for the last read fails with no figure} -body {
    set parts [meter::defaults]
    lassign [meter::schedule $parts] - starts
    set starts [lmap time [lrange $starts 0 end-1] {format %de-12 $time}]
    dict set parts vectors [list read_starts "compose read_starts values $starts"]
    meter::failure short_starts $parts
} -result {1 1 {}}

test array_meter-4.4 {row 9 never read fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts reads {0 1 2 3 4 5 6 7 8 8 10 11 12 13 14 15}
    meter::failure row_unread $parts
} -result {1 1 {}}

# Name row 16 in place of row 15, whose word line still pulses
test array_meter-4.5 {a row outside 0 to 15 fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vectors {read_rows {compose read_rows values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}}
    dict set parts reads {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15}
    meter::failure row_outside $parts
} -result {1 1 {}}

test array_meter-4.6 {missing stop_time fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts vectors {stop_time {}}
    meter::failure no_stop_time $parts
} -result {1 1 {}}

test array_meter-4.7 {a run that ends before the last read does fails with no figure} -body {
    set parts [meter::defaults]
    lassign [meter::schedule $parts] - - stop
    dict set parts vectors [list stop_time "let stop_time = [expr {$stop - 100}]e-12"]
    meter::failure short_run $parts
} -result {1 1 {}}

test array_meter-4.8 {missing BL7 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {BL7 BL7_CUT}
    meter::failure no_bl7 $parts
} -result {1 1 {}}

test array_meter-4.9 {missing BLB0 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {BLB0 BLB0_CUT}
    meter::failure no_blb0 $parts
} -result {1 1 {}}

test array_meter-4.10 {missing WL1_7 node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {WL1_7 WL1_7_CUT}
    meter::failure no_wl1_7 $parts
} -result {1 1 {}}

test array_meter-4.11 {missing DRIVE node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {DRIVE DRIVE_CUT}
    meter::failure no_drive $parts
} -result {1 1 {}}

test array_meter-4.12 {missing VDD node fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts rename {VDD VDD_CUT}
    meter::failure no_vdd $parts
} -result {1 1 {}}

# Read row 4 a second time at the end, with no word-line pulse for it
test array_meter-4.13 {a read whose word line never rises fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts reads [concat [dict get $parts reads] 4]
    dict set parts timing {16 {rise 1000 fall 1100}}
    meter::failure never_rises $parts
} -result {1 1 {}}

test array_meter-4.14 {a read whose word line rises after its window fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts timing {4 {rise 560 fall 700}}
    meter::failure rises_late $parts
} -result {1 1 {}}

test array_meter-4.15 {a garbled read_rows vector fails with no figure} -body {
    set parts [meter::defaults]
    set garbled [meter::slurp [file join $meter::cases array_garbled.inc]]
    dict set parts vectors [list read_rows [string trim $garbled]]
    meter::failure garbled_rows $parts
} -result {1 1 {}}

# Name a switch model that does not exist, so ngspice refuses the netlist
test array_meter-4.16 {a netlist error fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts extra {"Sbroken VDD BROKEN DRIVE 0 no_such_model" "Rbroken BROKEN 0 1k"}
    meter::failure netlist_error $parts
} -result {1 1 {}}

test array_meter-4.17 {control block with a garbled transient fails with no figure} -body {
    set parts [meter::defaults]
    dict set parts include [meter::changed_control garbled_tran {tran 10p $&stop_time 0 30p} "tran 10p"]
    meter::failure garbled_tran $parts
} -result {1 1 {}}

test array_meter-4.18 {control block cut short fails its measurement} -body {
    set short [meter::cut_control truncated "print errors"]
    set parts [meter::defaults]
    dict set parts include $short
    meter::figure [meter::run_ngspice [meter::array_deck truncated $parts]] errors
} -returnCodes error -result {no 'errors =' line in ngspice output}

test array_meter-4.19 {a figure that is not a number raises an error} -body {
    meter::figure "min_read_split_mv = nan" min_read_split_mv
} -returnCodes error -result {'min_read_split_mv =' is not a number: nan}

test array_meter-4.20 {a missing simulator raises an error} -body {
    meter::run_ngspice [file join $meter::rundir no_such_deck.sp] ngspice_not_installed_x
} -returnCodes error -result {ngspice_not_installed_x not found on PATH}

# Stimulus

# Read the committed stimulus's reads as a list of row and bits
proc meter::stimulus_reads {} {
    variable stimulus
    set vectors [stimulus_vectors $stimulus]
    set bits [dict get $vectors read_bits]
    set reads {}
    set read 0
    foreach row [dict get $vectors read_rows] {
        lappend reads [list $row [lrange $bits [expr {16*$read}] [expr {16*$read + 15}]]]
        incr read
    }
    return $reads
}

test array_meter-5.1 {the stimulus reads rows 0 to 15 twice, the second time the complement} -body {
    set reads [meter::stimulus_reads]
    set problems {}
    if {[llength $reads] != 32} {lappend problems "[llength $reads] reads"}
    for {set read 0} {$read < 16} {incr read} {
        lassign [lindex $reads $read] row first
        lassign [lindex $reads [expr {$read + 16}]] again second
        if {$row != $read || $again != $read} {lappend problems "read $read of row $row and $again"}
        if {$second ne [lmap bit $first {expr {1 - $bit}}]} {lappend problems "row $row not inverted"}
    }
    expr {[llength $problems] ? $problems : "ok"}
} -result ok

test array_meter-5.2 {each pass holds 16 different rows, each D1 row the complement of its D0 row} -body {
    set problems {}
    foreach pass {0 1} {
        set rows [lrange [meter::stimulus_reads] [expr {16*$pass}] [expr {16*$pass + 15}]]
        set data [lmap read $rows {lindex $read 1}]
        if {[llength [lsort -unique $data]] != 16} {lappend problems "pass $pass repeats a row"}
        for {set word 0} {$word < 8} {incr word} {
            set d0 [lindex $data [expr {2*$word}]]
            set d1 [lindex $data [expr {2*$word + 1}]]
            if {$d1 ne [lmap bit $d0 {expr {1 - $bit}}]} {lappend problems "pass $pass word $word"}
        }
    }
    expr {[llength $problems] ? $problems : "ok"}
} -result ok

# Evaluate the committed sources 100 ps after each word line rises through half the supply: with
# DRIVE high, BL and BLB give the bits that the pulse writes, and each read must expect the row's last write.
test array_meter-5.3 {the stimulus writes what it reads, and every pass-2 write flips its row} -body {
    set sources [meter::stimulus_sources $meter::stimulus]
    set half [expr {$meter::supply/2}]
    set events {}
    for {set row 0} {$row < 16} {incr row} {
        set before {}
        foreach {time value} [dict get $sources [meter::word_line $row]] {
            if {$before ne ""} {
                lassign $before t0 v0
                if {$v0 < $half && $value > $half} {
                    lappend events [list [expr {$t0 + ($time - $t0)*($half - $v0)/($value - $v0)}] $row]
                }
            }
            set before [list $time $value]
        }
    }
    set stored [dict create]
    set written [dict create]
    set problems {}
    set reads [meter::stimulus_reads]
    set read 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event rise row
        set middle [expr {$rise + 100}]
        if {[meter::pwl_at [dict get $sources DRIVE] $middle] > 0.5} {
            set bits {}
            for {set column 0} {$column < 16} {incr column} {
                set bl [meter::pwl_at [dict get $sources BL_SOURCE$column] $middle]
                set blb [meter::pwl_at [dict get $sources BLB_SOURCE$column] $middle]
                if {abs($bl - $blb) < $half} {lappend problems "write of row $row, column $column undriven"}
                lappend bits [expr {$bl > $blb}]
            }
            if {[dict exists $stored $row] && [dict get $written $row] > 0} {
                if {$bits ne [lmap bit [dict get $stored $row] {expr {1 - $bit}}]} {
                    lappend problems "write of row $row does not flip it"
                }
            }
            dict set stored $row $bits
            dict incr written $row
        } else {
            lassign [lindex $reads $read] expected_row expected
            if {$expected_row != $row} {lappend problems "read $read pulses row $row, names $expected_row"}
            if {![dict exists $stored $row] || [dict get $stored $row] ne $expected} {
                lappend problems "read $read of row $row does not expect its last write"
            }
            incr read
        }
    }
    if {$read != 32} {lappend problems "$read read pulses"}
    expr {[llength $problems] ? $problems : "ok"}
} -result ok

# Keep the stimulus free of breakpoints
# A PWL source would make ngspice restart its step at every corner, and a pwl() that ends before
# the run would carry its last slope on.
test array_meter-5.4 {every changing source is a B source whose last corner is the run's end} -body {
    set text [regsub -all {\n\+} [meter::slurp $meter::stimulus] " "]
    set stop [expr {round([dict get [meter::stimulus_vectors $meter::stimulus] stop_time]*1e12)}]
    set sources [meter::stimulus_sources $meter::stimulus]
    set nodes DRIVE
    for {set row 0} {$row < 16} {incr row} {lappend nodes [meter::word_line $row]}
    for {set column 0} {$column < 16} {incr column} {lappend nodes BL_SOURCE$column BLB_SOURCE$column}
    set problems [regexp -all -inline -nocase -line {^V\S+\s+\S+\s+0\s+PWL\(.*$} $text]
    foreach node $nodes {
        if {![dict exists $sources $node]} {
            lappend problems "no source of $node"
        } elseif {round([lindex [dict get $sources $node] end-1]) != $stop} {
            lappend problems "$node ends before the run"
        }
    }
    expr {[llength $problems] ? $problems : "ok"}
} -result ok

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
