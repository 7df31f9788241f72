#!/usr/bin/env tclsh
# Array write and read stimulus

# Usage: tools/array_stimulus.tcl [OUTPUT]
# Writes benches/array_stimulus.inc by default: the sources of the array bench and a control block
# that names each read's row, start and expected bits for benches/array.control.
# Row 2w is the D0 row of word w (word line WL0_w), row 2w+1 its D1 row (WL1_w).
# The bits of a row are the values of its D nodes, so a row reads BL high where its D node is 1.
set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root benches array_stimulus.inc]
if {[llength $argv] > 0} {
    set output [file normalize [lindex $argv 0]]
}
set columns 16
set words 8
set rows [expr {2*$words}]

# Set the cycle timing, in ps
# Each cycle starts with the bit lines at VDD. A write sets the bit lines, pulses the word line
# and precharges again, a read releases the bit lines before its word-line pulse and precharges
# them after it. Every edge takes 100 ps and starts at the time given.
set edge 100
set settle 200
set write_timing {length 500 data 0 rise 100 fall 300 precharge 400}
set read_timing {length 600 release 0 rise 100 fall 400 precharge 500}

# Stop with a message
proc fail {message} {
    puts stderr "array_stimulus: $message"
    exit 1
}

# Make the D0 data of a word
# Word w holds a 1 in each column c with (c + w) mod 8 below 3, so every D0 row has six ones,
# every D1 row, its complement, ten, and no two of the sixteen rows are equal.
proc d0_bits {word columns} {
    set bits {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend bits [expr {($column + $word) % 8 < 3}]
    }
    return $bits
}

# Invert a row
proc complement {bits} {
    lmap bit $bits {expr {1 - $bit}}
}

# Make the data of every row
set data {}
for {set word 0} {$word < $words} {incr word} {
    set bits [d0_bits $word $columns]
    lappend data $bits [complement $bits]
}

# Check the pattern
# Stop on two equal rows or a D1 row that is not the complement of its D0 row, since a word line
# that reaches two rows, or two word lines that reach one row, read as errors only with distinct rows.
for {set row 0} {$row < $rows} {incr row} {
    for {set other [expr {$row + 1}]} {$other < $rows} {incr other} {
        if {[lindex $data $row] eq [lindex $data $other]} {
            fail "rows $row and $other hold the same data"
        }
    }
}
for {set word 0} {$word < $words} {incr word} {
    set d0 [lindex $data [expr {2*$word}]]
    set d1 [lindex $data [expr {2*$word + 1}]]
    if {$d1 ne [complement $d0]} {
        fail "the D1 row of word $word is not the complement of its D0 row"
    }
}
for {set column 0} {$column < $columns} {incr column} {
    set values [lsort -unique [lmap bits $data {lindex $bits $column}]]
    if {$values ne {0 1}} {
        fail "column $column holds only $values"
    }
}

# List the cycles
# Pass 1 writes the pattern into every row and reads every row, pass 2 does the same with the
# complement, so each write of pass 2 flips its cell and each cell is read in both states.
set cycles {}
foreach pass {1 2} {
    for {set row 0} {$row < $rows} {incr row} {
        set bits [lindex $data $row]
        if {$pass == 2} {set bits [complement $bits]}
        lappend cycles [list write $row $bits]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set bits [lindex $data $row]
        if {$pass == 2} {set bits [complement $bits]}
        lappend cycles [list read $row $bits]
    }
}

# Name a row's word line
proc word_line {row} {
    return "WL[expr {$row % 2}]_[expr {$row / 2}]"
}

# Collect the corners of every source
# A source steps from its level to a new one over one edge, and keeps one point where an edge
# starts as the last one ends.
proc step {name at level} {
    global waves edge
    set points [dict get $waves $name]
    set last [lindex $points end]
    if {$last eq $level} {return}
    if {[lindex $points end-1] ne "${at}p"} {
        lappend points "${at}p" $last
    }
    lappend points "[expr {$at + $edge}]p" $level
    dict set waves $name $points
}
set waves [dict create DRIVE {0 1}]
for {set column 0} {$column < $columns} {incr column} {
    dict set waves BL$column {0 vdd}
    dict set waves BLB$column {0 vdd}
}
for {set row 0} {$row < $rows} {incr row} {
    dict set waves [word_line $row] {0 0}
}
set start $settle
set write_starts {}
set read_starts {}
set read_rows {}
set read_bits {}
foreach entry $cycles {
    lassign $entry kind row bits
    set line [word_line $row]
    if {$kind eq "write"} {
        dict with write_timing {
            lappend write_starts $start
            set column 0
            foreach bit $bits {
                step BL$column [expr {$start + $data}] [expr {$bit ? "vdd" : "0"}]
                step BLB$column [expr {$start + $data}] [expr {$bit ? "0" : "vdd"}]
                incr column
            }
            step $line [expr {$start + $rise}] vdd
            step $line [expr {$start + $fall}] 0
            for {set column 0} {$column < $columns} {incr column} {
                step BL$column [expr {$start + $precharge}] vdd
                step BLB$column [expr {$start + $precharge}] vdd
            }
            incr start $length
        }
    } else {
        dict with read_timing {
            lappend read_starts $start
            lappend read_rows $row
            lappend read_bits {*}$bits
            step DRIVE [expr {$start + $release}] 0
            step $line [expr {$start + $rise}] vdd
            step $line [expr {$start + $fall}] 0
            step DRIVE [expr {$start + $precharge}] 1
            incr start $length
        }
    }
}
set stop $start

# Format a source that follows its corners in time, eight pairs to a line
# End each source with a corner at the run's end, since pwl() carries its last slope on past its
# last point.
proc wave_source {name node points stop} {
    if {[lindex $points end-1] ne "${stop}p"} {
        lappend points "${stop}p" [lindex $points end]
    }
    set pairs {}
    foreach {time level} $points {
        lappend pairs "$time, [string map {vdd "\{vdd\}"} $level]"
    }
    set text "$name $node 0 V = pwl(time, [lindex $pairs 0]"
    set count 1
    foreach pair [lrange $pairs 1 end] {
        if {$count % 8 == 0} {
            append text ",\n+ $pair"
        } else {
            append text ", $pair"
        }
        incr count
    }
    return "$text)\n"
}

# Write the heading
set text "* Array write and read stimulus\n\n"
append text "* Generated by tools/array_stimulus.tcl. Pass 1 writes the pattern into the sixteen rows and\n"
append text "* reads them, pass 2 writes and reads the complement. Writes take [dict get $write_timing length] ps and\n"
append text "* reads [dict get $read_timing length] ps, from $settle ps on, and every edge takes $edge ps.\n"
append text "* The sources are B sources, which set no breakpoints: at each corner of a PWL source ngspice\n"
append text "* restarts its step at a tenth of the last one, and with a corner every 100 ps that took a\n"
append text "* third of the array bench's time points.\n"

# Hold the search off
append text "\n* Hold the search lines low and the match lines at VSS\n"
append text "VSLEN SLEN 0 0\n"
for {set column 0} {$column < $columns} {incr column} {
    append text "VKEY$column KEY$column 0 0\n"
}
for {set word 0} {$word <= $words} {incr word} {
    append text "VML$word ML$word 0 0\n"
}

# Connect the bit-line drivers
append text "\n* Drive and precharge the bit lines\n"
append text "* The testbench stands in for the write drivers and the precharge with ideal sources behind\n"
append text "* ideal switches, which DRIVE closes at 1 V. Each source holds VDD except while it writes.\n"
append text "* Keep the switches ideal: the first read after the writes releases lines that still settle\n"
append text "* from their precharge, and switches whose conductance followed DRIVE read the least split 7 %\n"
append text "* higher at ss.\n"
append text ".model bitline_switch sw vt=0.5 vh=0 ron=100 roff=1e12\n"
append text [wave_source Bdrive DRIVE [dict get $waves DRIVE] $stop]
for {set column 0} {$column < $columns} {incr column} {
    foreach side {BL BLB} {
        append text [wave_source B${side}_source$column ${side}_SOURCE$column [dict get $waves $side$column] $stop]
        append text "S$side$column $side$column ${side}_SOURCE$column DRIVE 0 bitline_switch\n"
    }
}

# Drive the word lines
append text "\n* Drive the word lines\n"
for {set row 0} {$row < $rows} {incr row} {
    set line [word_line $row]
    append text [wave_source B$line $line [dict get $waves $line] $stop]
}

# Name the reads
append text "\n* Name each read's row, start (s) and expected bits, and the run's end\n"
append text ".control\n"
append text "compose read_rows values [join $read_rows]\n"
append text "compose read_starts values [join [lmap time $read_starts {format %de-12 $time}]]\n"
append text "compose read_bits values [join $read_bits]\n"
append text "let read_window = [format %de-12 [dict get $read_timing length]]\n"
append text "let stop_time = [format %de-12 $stop]\n"
append text ".endc\n"

# Write the include
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "array_stimulus: wrote $output with [llength $write_starts] writes and [llength $read_starts] reads"
