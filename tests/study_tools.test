# Study tool test

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# Report each case as it runs
tcltest::configure -verbose {start pass body error}
tcltest::configure {*}$argv

# Locate the project, the tools and the run folder
namespace eval study {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases]
    variable stimulus [file join $root tools pattern_stimulus.tcl]
    variable netlist  [file join $root tools study_netlist.tcl]
    variable block    [file join $root tools array_block.tcl]
    variable rundir   [file join $root build tests study_tools]
    variable vdd      1.2
    variable tol      1e-9
    variable nodes    {d0 d0b d1 d1b}
}

# Start a fresh run folder
file delete -force $study::rundir
file mkdir $study::rundir

# Read a whole file byte for byte
proc study::slurp {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

# Write a text file
proc study::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run a Tcl tool in its own tclsh
# Returns the exit status, standard output and standard error, which the refusal cases judge.
proc study::run_tool {script args} {
    variable rundir
    set errors [file join $rundir tool.stderr]
    file delete $errors
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errors} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $script: $out"
        }
        set status [lindex $code 2]
    }
    set message [string trim [slurp $errors]]
    return [list $status $out $message]
}

# Compare a fresh file with the committed one
# Returns same, or the first line where they part.
proc study::compare {fresh committed} {
    set got [slurp $fresh]
    set want [slurp $committed]
    if {$got eq $want} {
        return same
    }
    set got_lines [split $got \n]
    set want_lines [split $want \n]
    set count [expr {max([llength $got_lines], [llength $want_lines])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $got_lines $index] ne [lindex $want_lines $index]} {
            return "line [expr {$index + 1}]: fresh {[lindex $got_lines $index]},\
                committed {[lindex $want_lines $index]}"
        }
    }
    return "the files differ in their line endings"
}

# Take a leading -fixed-key off a list of instances
# pattern_stimulus takes its option before the pattern, and the helpers after it.
proc study::split_options {arguments} {
    if {[lindex $arguments 0] eq "-fixed-key"} {
        return [list -fixed-key [lrange $arguments 1 end]]
    }
    return [list {} $arguments]
}

# Regenerate a committed include in the run folder
proc study::fresh_include {pattern include args} {
    variable cases
    variable rundir
    variable stimulus
    set output [file join $rundir fresh [file tail $include]]
    file mkdir [file dirname $output]
    file delete $output
    lassign [split_options $args] options instances
    lassign [run_tool $stimulus {*}$options [file join $cases $pattern] $output {*}$instances] status out message
    if {$status != 0 || ![file isfile $output]} {
        error "pattern_stimulus failed on $pattern: $message"
    }
    return $output
}

# Regenerate the study netlists once
proc study::fresh_netlists {} {
    variable rundir
    variable netlist
    variable netlist_folder
    if {[info exists netlist_folder]} {
        return $netlist_folder
    }
    set folder [file join $rundir netlists]
    file delete -force $folder
    file mkdir $folder
    lassign [run_tool $netlist $folder] status out message
    if {$status != 0} {
        error "study_netlist failed: $message"
    }
    puts $out
    set netlist_folder $folder
    return $folder
}

# Generate an include from a case pattern and demand success
proc study::generate {pattern args} {
    variable cases
    variable rundir
    variable stimulus
    set output [file join $rundir [file rootname $pattern].inc]
    file delete $output
    lassign [split_options $args] options instances
    lassign [run_tool $stimulus {*}$options [file join $cases $pattern] $output {*}$instances] status out message
    if {$status != 0} {
        error "pattern_stimulus refused $pattern: $message"
    }
    if {![file isfile $output]} {
        error "pattern_stimulus wrote no $output"
    }
    return [slurp $output]
}

# Read the composed vectors of an include
proc study::vectors {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^compose\s+(\w+)\s+values\s+(.*)$} $line -> name values]} {
            if {[dict exists $result $name]} {
                error "vector $name is composed twice"
            }
            dict set result $name [string trim $values]
        }
    }
    return $result
}

# Read one composed vector
proc study::vector {text name} {
    set found [vectors $text]
    if {![dict exists $found $name]} {
        error "no compose line for $name"
    }
    return [dict get $found $name]
}

# Read the levels of one cell's four nodes from its store switches
# Returns {vdd} for a node switched to STORE_HIGH and 0 for STORE_LOW, in the order d0 d0b d1 d1b.
proc study::levels {text cell} {
    variable nodes
    set result {}
    foreach node $nodes {
        set name [string map {. \\.} $cell.$node]
        set lines [regexp -all -inline -line -- "^Sstore\\d+ $name \\S+ STORE_HOLD 0 store_switch\$" $text]
        if {[llength $lines] != 1} {
            error "[llength $lines] store switches for $cell.$node"
        }
        switch -- [lindex [lindex $lines 0] 2] {
            STORE_HIGH {lappend result {{vdd}}}
            STORE_LOW {lappend result 0}
            default {error "no rail for $cell.$node in {[lindex $lines 0]}"}
        }
    }
    return [join $result " "]
}

# Give the levels a stored bit must have, as written in the include
proc study::bit_levels {bit} {
    switch -- $bit {
        1 {return {{vdd} 0 0 {vdd}}}
        0 {return {0 {vdd} {vdd} 0}}
        X {return {0 {vdd} 0 {vdd}}}
    }
    error "no stored bit $bit"
}

# Read a case pattern's key and words
# Reads only the well-formed case patterns, as the oracle for the cells.
proc study::pattern_bits {pattern} {
    variable cases
    set key ""
    set words {}
    foreach line [split [slurp [file join $cases $pattern]] \n] {
        if {[regexp {^key\s+([01]+)} $line -> bits]} {set key $bits}
        if {[regexp {^word\d+\s+([01X]+)} $line -> bits]} {lappend words $bits}
    }
    return [list $key $words]
}

# Run a refused pattern against a deleted output
# Returns the exit status, the message on standard error, and whether an output file is left.
proc study::refusal {pattern args} {
    variable rundir
    variable stimulus
    set output [file join $rundir refused.inc]
    file delete $output
    if {[file exists $output]} {
        error "could not delete the stale $output"
    }
    lassign [run_tool $stimulus $pattern $output {*}$args] status out message
    return [list $status $message [file exists $output]]
}

# Name a case pattern by its full path
proc study::case {name} {
    variable cases
    return [file join $cases $name]
}

# Run ngspice in the run folder and keep its log
# Returns the exit status and the output, so that a refused run can be judged.
proc study::attempt {deck} {
    variable rundir
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $rundir
    try {
        set status [catch {exec ngspice -b $deck 2>@1} out]
    } finally {
        cd $here
    }
    spit [file rootname $deck].log $out
    return [list $status $out]
}

# Run ngspice and demand a clean run
proc study::run_ngspice {deck} {
    lassign [attempt $deck] status out
    if {$status} {
        error "ngspice failed on $deck (see [file rootname $deck].log)"
    }
    if {[regexp -line {^\s*Error\M.*$} $out line]} {
        error "ngspice reported an error on $deck: $line"
    }
    return $out
}

# Build a deck of ideal capacitors around an include
# Each instance holds words xw0 to xw7 of cells x0 onwards, each cell a capacitor on d0, d0b, d1 and d1b.
# The nodes of instances are printed, and those of placed are drawn, the same unless placed is given.
# The capacitors are 1 pF, so that the open switches' 1 Tohm to the rails moves them by less than a nanovolt.
proc study::capacitor_deck {name include instances columns {placed {}}} {
    variable rundir
    variable vdd
    variable nodes
    set lines [list "study tools test $name: ideal cells under a generated include" ".param vdd=$vdd"]

    # Draw the cell, the word and the block
    lappend lines ".subckt cell vss"
    foreach node $nodes {
        lappend lines "C$node $node vss 1p"
    }
    lappend lines ".ends" ".subckt word vss"
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "x$column vss cell"
    }
    lappend lines ".ends" ".subckt block vss"
    for {set word 0} {$word < 8} {incr word} {
        lappend lines "xw$word vss word"
    }
    lappend lines ".ends"
    if {[llength $placed] == 0} {
        set placed $instances
    }
    foreach instance $placed {
        lappend lines "$instance 0 block"
    }
    lappend lines ".include $include"

    # Print every node at the start and the end of a short run
    lappend lines ".control" "set num_threads=1" "tran 10p 200p"
    foreach instance $instances {
        for {set word 0} {$word < 8} {incr word} {
            for {set column 0} {$column < $columns} {incr column} {
                foreach node $nodes {
                    set vector "v($instance.xw$word.x$column.$node)"
                    lappend lines "print ${vector}\[0\]" "print ${vector}\[length($vector) - 1\]"
                }
            }
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "print v(key$column)\[0\]" "print v(key$column)\[length(v(key$column)) - 1\]"
    }
    foreach vector {expected k0_words k1_words k16_words} {
        lappend lines "echo vector $vector \$&$vector"
    }
    lappend lines ".endc" ".end"
    return [spit [file join $rundir $name.sp] "[join $lines \n]\n"]
}

# Read the printed start and end values of each node
# Returns a dictionary from node name to {start end}.
proc study::printed_nodes {out} {
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^v\(([^)]+)\)\[0\] = (\S+)$} $line -> node value]} {
            dict set result [string tolower $node] start $value
        }
        if {[regexp {^v\(([^)]+)\)\[length.*\] = (\S+)$} $line -> node value]} {
            dict set result [string tolower $node] end $value
        }
    }
    return $result
}

# Read the echoed vectors
proc study::printed_vectors {out} {
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^vector (\w+) (.*)$} $line -> name values]} {
            dict set result $name [lmap value $values {expr {int(round($value))}}]
        }
    }
    return $result
}

# Name a printed voltage 0 or vdd, or leave it as printed
proc study::level_name {value} {
    variable vdd
    variable tol
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value) < $tol} {
        return 0
    }
    if {abs($value - $vdd) < $tol} {
        return vdd
    }
    return $value
}

# Check every stored node against its bit, at the start and the end
# Returns ok, or the first ten nodes that are wrong.
proc study::check_nodes {printed pattern instances} {
    variable vdd
    variable tol
    variable nodes
    lassign [pattern_bits $pattern] key words
    set problems {}
    set checked 0
    foreach instance $instances {
        set word 0
        foreach bits $words {
            set column 0
            foreach bit [split $bits ""] {
                foreach node $nodes level [split [bit_levels $bit]] {
                    set want [expr {$level eq "{vdd}" ? $vdd : 0.0}]
                    set name [string tolower $instance.xw$word.x$column.$node]
                    foreach moment {start end} {
                        if {![dict exists $printed $name $moment]} {
                            lappend problems "$name $moment not printed"
                            continue
                        }
                        set got [dict get $printed $name $moment]
                        if {![string is double -strict $got] || abs($got - $want) > $tol} {
                            lappend problems "$name $moment $got, want $want"
                        }
                        incr checked
                    }
                }
                incr column
            }
            incr word
        }
    }
    if {$checked == 0} {
        return "no node checked"
    }
    if {[llength $problems]} {
        return [lrange $problems 0 9]
    }
    return ok
}

# Run the ideal cells under the four-column include once
# Returns the ngspice output, kept for the cases that read it.
proc study::ideal_run {} {
    variable rundir
    variable ideal_output
    if {[info exists ideal_output]} {
        return $ideal_output
    }
    generate stimulus_columns.pattern xdut xref
    set include [file join $rundir stimulus_columns.inc]
    set ideal_output [run_ngspice [capacitor_deck ideal_cells $include {xdut xref} 4]]
    return $ideal_output
}

# Committed files against their generators

test study-1.1 {committed benches/search_pattern.inc equals pattern_stimulus on search_short.pattern for xdut} -body {
    set fresh [study::fresh_include search_short.pattern search_pattern.inc xdut]
    study::compare $fresh [file join $study::root benches search_pattern.inc]
} -result same

test study-1.2 {committed benches/energy_pattern.inc equals pattern_stimulus on energy_k1.pattern for xdut and xref} -body {
    set fresh [study::fresh_include energy_k1.pattern energy_pattern.inc xdut xref]
    study::compare $fresh [file join $study::root benches energy_pattern.inc]
} -result same

test study-1.3 {committed benches/ibias_pattern.inc equals pattern_stimulus on ibias_k16.pattern for xdut} -body {
    set fresh [study::fresh_include ibias_k16.pattern ibias_pattern.inc xdut]
    study::compare $fresh [file join $study::root benches ibias_pattern.inc]
} -result same

test study-1.4 {study_netlist writes exactly its five netlists into a given folder} -body {
    set folder [study::fresh_netlists]
    lsort [glob -nocomplain -tails -directory $folder *]
} -result {study_af.spice study_af_sp.spice study_cr.spice tcam_dummy_word.spice tcam_word.spice}

test study-1.5 {committed cells/tcam_word.spice equals a fresh study_netlist run} -body {
    study::compare [file join [study::fresh_netlists] tcam_word.spice] [file join $study::root cells tcam_word.spice]
} -result same

test study-1.6 {committed cells/tcam_dummy_word.spice equals a fresh study_netlist run} -body {
    study::compare [file join [study::fresh_netlists] tcam_dummy_word.spice] [file join $study::root cells tcam_dummy_word.spice]
} -result same

test study-1.7 {committed cells/study_af.spice equals a fresh study_netlist run} -body {
    study::compare [file join [study::fresh_netlists] study_af.spice] [file join $study::root cells study_af.spice]
} -result same

test study-1.8 {committed cells/study_af_sp.spice equals a fresh study_netlist run} -body {
    study::compare [file join [study::fresh_netlists] study_af_sp.spice] [file join $study::root cells study_af_sp.spice]
} -result same

test study-1.9 {committed cells/study_cr.spice equals a fresh study_netlist run} -body {
    study::compare [file join [study::fresh_netlists] study_cr.spice] [file join $study::root cells study_cr.spice]
} -result same

test study-1.10 {committed benches/search_pattern_array.inc equals pattern_stimulus on search_short.pattern for xa/array} -body {
    set fresh [study::fresh_include search_short.pattern search_pattern_array.inc xa/array]
    study::compare $fresh [file join $study::root benches search_pattern_array.inc]
} -result same

test study-1.11 {committed benches/energy_pattern_array.inc equals pattern_stimulus on energy_k1.pattern for xa/array and xref_a/array} -body {
    set fresh [study::fresh_include energy_k1.pattern energy_pattern_array.inc xa/array xref_a/array]
    study::compare $fresh [file join $study::root benches energy_pattern_array.inc]
} -result same

test study-1.11a {committed benches/search_pattern_block.inc equals pattern_stimulus on search_short.pattern for xdut.xa/array} -body {
    set fresh [study::fresh_include search_short.pattern search_pattern_block.inc xdut.xa/array]
    study::compare $fresh [file join $study::root benches search_pattern_block.inc]
} -result same

test study-1.11b {committed benches/energy_pattern_block.inc equals pattern_stimulus on energy_k1.pattern for xdut.xa/array and xref.xa/array} -body {
    set fresh [study::fresh_include energy_k1.pattern energy_pattern_block.inc xdut.xa/array xref.xa/array]
    study::compare $fresh [file join $study::root benches energy_pattern_block.inc]
} -result same

test study-1.11c {committed benches/wake_pattern_block.inc equals pattern_stimulus on wake_k1.pattern for xdut.xa/array} -body {
    set fresh [study::fresh_include wake_k1.pattern wake_pattern_block.inc xdut.xa/array]
    study::compare $fresh [file join $study::root benches wake_pattern_block.inc]
} -result same

test study-1.11d {committed benches/store_pattern_block.inc equals pattern_stimulus -fixed-key on search_short.pattern for xdut.xa/array} -body {
    set fresh [study::fresh_include search_short.pattern store_pattern_block.inc -fixed-key xdut.xa/array]
    study::compare $fresh [file join $study::root benches store_pattern_block.inc]
} -result same

test study-1.11e {committed benches/search_three_pattern_block.inc equals pattern_stimulus on search_three.pattern for xdut.xa/array} -body {
    set fresh [study::fresh_include search_three.pattern search_three_pattern_block.inc xdut.xa/array]
    study::compare $fresh [file join $study::root benches search_three_pattern_block.inc]
} -result same

# Run the block writer into a folder once
proc study::fresh_blocks {} {
    variable rundir
    variable block
    variable block_folder
    if {[info exists block_folder]} {
        return $block_folder
    }
    set folder [file join $rundir blocks]
    file delete -force $folder
    file mkdir $folder
    lassign [run_tool $block $folder] status out message
    if {$status != 0} {
        error "array_block failed: $message"
    }
    puts $out
    set block_folder $folder
    return $folder
}

test study-1.12 {array_block writes exactly its three includes into a given folder} -body {
    lsort [glob -nocomplain -tails -directory [study::fresh_blocks] *]
} -result {block_af.inc block_cr.inc block_cr_ref.inc}

foreach {number name} {13 block_af.inc 14 block_cr.inc 15 block_cr_ref.inc} {
    test study-1.$number "committed benches/$name equals a fresh array_block run" -body {
        study::compare [file join [study::fresh_blocks] $name] [file join $study::root benches $name]
    } -result same
}

# Array form of the stimulus and the block includes

test study-1.16 {the array form names the array's storage nodes of word 3, column 3 as in the schematic} -body {
    set text [study::generate stimulus_columns.pattern xa/array]
    list [lmap node {d0 d0b d1 d1b} {regexp -line "^Sstore\\d+ xa\\.xw3c3\\.$node " $text}] \
        [regexp {xa\.xw3\.x3|xa/array|xw3c3_} $text]
} -result {{1 1 1 1} 0}

test study-1.16a {the array form takes a path into a block: the array xa of xdut} -body {
    set text [study::generate stimulus_columns.pattern xdut.xa/array]
    list [lmap node {d0 d0b d1 d1b} {regexp -line "^Sstore\\d+ xdut\\.xa\\.xw3c3\\.$node " $text}] \
        [llength [regexp -all -inline -line {^Sstore\d+ xdut\.xa\.xw\d+c\d+\.d0 .*$} $text]] \
        [regexp -line {^\* Store the words of xdut\.xa$} $text]
} -result {{1 1 1 1} 32 1}

test study-1.17 {the array form keeps each bit's levels: a stored 1 in word 0, column 0 and a stored 0 in column 2} -body {
    set text [study::generate stimulus_columns.pattern xa/array]
    lmap cell {xw0c0 xw0c2} {study::levels $text xa.$cell}
} -result {{{vdd} 0 0 {vdd}} {0 {vdd} {vdd} 0}}

test study-1.18 {the active block places nine mlsa_af, one bias_bank, one latch and one array on shared nets} -body {
    set text [study::slurp [file join [study::fresh_blocks] block_af.inc]]
    list [regexp -all -line {^XS[0-8] ML[0-8] (MLSO[0-7]|MLOFF) EN RST SWOFF VDDML[0-8] VDDSA 0 VBIAS VFB VRES S[0-8] SP[0-8] MLS[0-8] FB[0-8] mlsa_af$} $text] \
        [regexp -all {bias_bank\M} $text] [regexp -all {srcoff_latch} $text] [regexp -all {tcam_array} $text]
} -result {9 1 1 1}

test study-1.19 {the reference include prefixes every net but the shared supply, key, enables and ground} -body {
    set text [study::slurp [file join [study::fresh_blocks] block_cr_ref.inc]]
    set bare {}
    foreach line [split $text \n] {
        if {![regexp {^(X|\+)} $line]} continue
        foreach item [lrange $line 1 end] {
            if {[regexp {^(REF_|VDDML_REF|VDDSA_REF$|IBIAS_REF$|KEY[0-9]+$|SLEN$|EN$|PD$|VDD$|0$|tcam_array$|mlsa_cr$|bias_bank_cr$|srcoff_latch$)} $item]} continue
            lappend bare $item
        }
    }
    list [lsort -unique $bare] [regexp -all -line {^XREF_S[0-8] } $text]
} -result {{} 9}

test study-1.20 {array_block refuses a folder that does not exist and writes nothing} -body {
    set folder [file join $study::rundir no_such_folder]
    lassign [study::run_tool $study::block $folder] status out message
    list $status [file exists $folder]
} -result {1 0}

# Expected vector and word lists

test study-2.1 {four-column pattern: expected is 1 for k = 0 words, X matching anything} -body {
    study::vector [study::generate stimulus_columns.pattern xdut] expected
} -result {1 1 0 0 0 0 0 1}

test study-2.2 {four-column pattern: the all-X word 1 and the two-X word 7 are k = 0} -body {
    study::vector [study::generate stimulus_columns.pattern xdut] k0_words
} -result {0 1 7}

test study-2.3 {four-column pattern: mismatches in column 0 (word 2) and the last column (word 3) are k = 1} -body {
    study::vector [study::generate stimulus_columns.pattern xdut] k1_words
} -result {2 3}

# Expect the k = 2 and k = 3 words in no list
test study-2.4 {four-column pattern: k = 2 words 4 and 6 and k = 3 word 5 are in no list, k16_words is -1} -body {
    set found [study::vectors [study::generate stimulus_columns.pattern xdut]]
    set listed [concat [dict get $found k0_words] [dict get $found k1_words] [dict get $found k16_words]]
    list [lmap word {4 5 6} {expr {$word in $listed}}] [dict get $found k16_words]
} -result {{0 0 0} -1}

test study-2.5 {sixteen-column pattern: k = 16 words 0, 3 and 6 are listed, k = 15 word 1 is not} -body {
    study::vector [study::generate stimulus_wide.pattern xdut] k16_words
} -result {0 3 6}

test study-2.6 {sixteen-column pattern with no k = 1 word: k1_words is -1, expected and k0_words still right} -body {
    set found [study::vectors [study::generate stimulus_wide.pattern xdut]]
    list [dict get $found expected] [dict get $found k0_words] [dict get $found k1_words]
} -result {{0 0 1 0 0 0 0 1} {2 7} -1}

test study-2.7 {pattern with no k = 0, 1 or 16 word: expected all 0 and every list -1} -body {
    set found [study::vectors [study::generate stimulus_none.pattern xdut]]
    list [dict get $found expected] [dict get $found k0_words] [dict get $found k1_words] [dict get $found k16_words]
} -result {{0 0 0 0 0 0 0 0} -1 -1 -1}

test study-2.8 {control block composes the four vectors once each, inside .control and .endc} -body {
    set text [study::generate stimulus_columns.pattern xdut]
    set block [regexp -inline {\n\.control\n.*\n\.endc\n$} $text]
    list [llength $block] [lsort [dict keys [study::vectors [lindex $block 0]]]]
} -result {1 {expected k0_words k16_words k1_words}}

# Stored levels and key sources

test study-2.9 {stored levels of a 1 (word 0, column 0): d0 vdd, d0b 0, d1 0, d1b vdd} -body {
    study::levels [study::generate stimulus_columns.pattern xdut] xdut.xw0.x0
} -result {{vdd} 0 0 {vdd}}

test study-2.10 {stored levels of a 0 (word 0, column 2): d0 0, d0b vdd, d1 vdd, d1b 0} -body {
    study::levels [study::generate stimulus_columns.pattern xdut] xdut.xw0.x2
} -result {0 {vdd} {vdd} 0}

test study-2.11 {stored levels of an X (word 1, column 0): d0 0 and d1 0} -body {
    study::levels [study::generate stimulus_columns.pattern xdut] xdut.xw1.x0
} -result {0 {vdd} 0 {vdd}}

# Check all 64 cells against their bits and count the store switches
test study-2.12 {every node of both instances has one store switch to its bit's level} -body {
    set text [study::generate stimulus_columns.pattern xdut xref]
    lassign [study::pattern_bits stimulus_columns.pattern] key words
    set problems {}
    foreach instance {xdut xref} {
        set word 0
        foreach bits $words {
            set column 0
            foreach bit [split $bits ""] {
                set cell $instance.xw$word.x$column
                if {[study::levels $text $cell] ne [study::bit_levels $bit]} {
                    lappend problems $cell
                }
                incr column
            }
            incr word
        }
    }
    list [llength [regexp -all -inline -line {^Sstore\d+ .*$} $text]] $problems
} -result {256 {}}

test study-2.13 {key bits 1 give a rising PWL source and 0 a constant 0, one source per column} -body {
    set text [study::generate stimulus_columns.pattern xdut]
    regexp -all -inline -line {^VKEY.*$} $text
} -result {{VKEY0 KEY0 0 PWL(0 0 50p 0 100p {vdd})} {VKEY1 KEY1 0 PWL(0 0 50p 0 100p {vdd})} {VKEY2 KEY2 0 0} {VKEY3 KEY3 0 0}}

test study-2.14 {with -fixed-key the key bits 1 stand at vdd from the start, and the rest is the same} -body {
    set moving [study::generate stimulus_columns.pattern xdut]
    set fixed [study::generate stimulus_columns.pattern -fixed-key xdut]
    list [regexp -all -inline -line {^VKEY.*$} $fixed] \
        [expr {[regsub -all -line {^VKEY.*$} $moving {}] eq [regsub -all -line {^VKEY.*$} $fixed {}]}]
} -result {{{VKEY0 KEY0 0 {vdd}} {VKEY1 KEY1 0 {vdd}} {VKEY2 KEY2 0 0} {VKEY3 KEY3 0 0}} 1}

# Refusals

test study-3.1 {a missing pattern file exits 1, names the file, and writes no output} -body {
    if {[file exists [study::case stimulus_missing.pattern]]} {
        error "stimulus_missing.pattern exists, so it cannot stand for a missing file"
    }
    study::refusal [study::case stimulus_missing.pattern] xdut
} -match glob -result {1 {pattern_stimulus: no pattern file */stimulus_missing.pattern} 0}

test study-3.2 {a garbled word line exits 1, names its line, and writes no output} -body {
    study::refusal [study::case stimulus_garbled.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_garbled.pattern:6: cannot read "word3 11O1"} 0}

test study-3.3 {a key with an X exits 1, names its line, and writes no output} -body {
    study::refusal [study::case stimulus_key_x.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_key_x.pattern:2: cannot read "key   1X00"} 0}

test study-3.4 {a second key exits 1, names its line, and writes no output} -body {
    study::refusal [study::case stimulus_two_keys.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_two_keys.pattern:7: a second key} 0}

test study-3.5 {word4 before word3 exits 1, names the word, and writes no output} -body {
    study::refusal [study::case stimulus_out_of_order.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_out_of_order.pattern:6: word4 is out of order} 0}

test study-3.6 {seven words exit 1, name the count, and write no output} -body {
    study::refusal [study::case stimulus_seven_words.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_seven_words.pattern: 7 words, expected 8} 0}

test study-3.7 {nine words exit 1, name the count, and write no output} -body {
    study::refusal [study::case stimulus_nine_words.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_nine_words.pattern: 9 words, expected 8} 0}

test study-3.8 {a word a column short exits 1, names the width, and writes no output} -body {
    study::refusal [study::case stimulus_short_word.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_short_word.pattern: a word is not as wide as the key} 0}

test study-3.9 {a word a column long exits 1, names the width, and writes no output} -body {
    study::refusal [study::case stimulus_long_word.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_long_word.pattern: a word is not as wide as the key} 0}

test study-3.10 {a pattern with no key exits 1, names the missing key, and writes no output} -body {
    study::refusal [study::case stimulus_no_key.pattern] xdut
} -match glob -result {1 {pattern_stimulus: */stimulus_no_key.pattern: no key} 0}

test study-3.11 {no instance exits 1 with the usage and writes no output} -body {
    study::refusal [study::case stimulus_columns.pattern]
} -result {1 {pattern_stimulus: usage: pattern_stimulus.tcl ?-fixed-key? PATTERN OUTPUT INSTANCE...} 0}

test study-3.11a {-fixed-key after the pattern exits 1, names the option, and writes no output} -body {
    study::refusal [study::case stimulus_columns.pattern] xdut -fixed-key
} -result {1 {pattern_stimulus: unknown or misplaced option -fixed-key; usage: pattern_stimulus.tcl ?-fixed-key? PATTERN OUTPUT INSTANCE...} 0}

test study-3.11b {an unknown option exits 1, names the option, and writes no output} -body {
    set output [file join $study::rundir refused_option.inc]
    file delete $output
    lassign [study::run_tool $study::stimulus -moving-key [study::case stimulus_columns.pattern] $output xdut] status out message
    list $status $message [file exists $output]
} -result {1 {pattern_stimulus: unknown or misplaced option -moving-key; usage: pattern_stimulus.tcl ?-fixed-key? PATTERN OUTPUT INSTANCE...} 0}

# Plant an old include where the refused run would write
test study-3.12 {a refused pattern leaves an existing include byte for byte as it was} -body {
    set output [file join $study::rundir kept.inc]
    study::spit $output "* an include from an earlier run\n"
    lassign [study::run_tool $study::stimulus [study::case stimulus_two_keys.pattern] $output xdut] status
    list $status [study::slurp $output]
} -result [list 1 "* an include from an earlier run\n"]

# Include under ngspice

test study-4.1 {ngspice is on PATH (missing ngspice fails, never skips)} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test study-4.2 {under ngspice the store switches set all 256 nodes of xdut and xref, held through a short tran} -body {
    set out [study::ideal_run]
    set warnings [regexp -all -inline -line {^Warning.*$} $out]
    list [study::check_nodes [study::printed_nodes $out] stimulus_columns.pattern {xdut xref}] $warnings
} -result {ok {}}

# Expect KEY0 and KEY1 to rise to vdd and KEY2 and KEY3 to stay at 0
test study-4.3 {under ngspice the key sources start at 0 and end at vdd for a 1, at 0 for a 0} -body {
    set printed [study::printed_nodes [study::ideal_run]]
    lmap column {0 1 2 3} {
        list [study::level_name [dict get $printed key$column start]] [study::level_name [dict get $printed key$column end]]
    }
} -result {{0 vdd} {0 vdd} {0 0} {0 0}}

test study-4.4 {under ngspice the composed vectors print as the pattern gives them after a tran} -body {
    set printed [study::printed_vectors [study::ideal_run]]
    lmap name {expected k0_words k1_words k16_words} {
        if {![dict exists $printed $name]} {
            error "ngspice printed no $name"
        }
        dict get $printed $name
    }
} -result {{1 1 0 0 0 0 0 1} {0 1 7} {2 3} -1}

# Place xdut alone, so the include's xref nodes do not exist
# Show that a misnamed instance cannot pass unseen, so a clean run in 4.2 means the names matched.
# A switch whose node reaches no cell leaves that node on its rail, which ends at half the supply.
test study-4.5 {an include for xref on a circuit without xref leaves the xref nodes at half the supply} -body {
    study::generate stimulus_columns.pattern xdut xref
    set include [file join $study::rundir stimulus_columns.inc]
    set out [study::run_ngspice [study::capacitor_deck misnamed $include {xdut xref} 4 {xdut}]]
    set printed [study::printed_nodes $out]
    set level [dict get $printed xref.xw0.x0.d0 end]
    list [study::check_nodes $printed stimulus_columns.pattern {xdut}] [expr {abs($level - $study::vdd/2) < 1e-6}]
} -result {ok 1}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
