# Pair, array and ring parameter checks

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

# Report each case as it runs
# Magic's argv holds Magic's own options, so it is not handed to tcltest.
tcltest::configure -verbose {start pass body error}

# Locate the project and its run folder
namespace eval parameters {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rundir [file join $root build tests generator_parameters]
    variable generator ""
    variable good {}
    variable grid_um 0.005
}

# Load the package
lappend auto_path [file join $parameters::root lib]
package require glomatch

# Load the shared helpers
source [file join [file dirname [info script]] parameters.tcl]

# Switch to one generator and its good values
proc parameters::use {command values} {
    variable generator $command
    variable good $values
}

# Layers painted in a cell file
proc parameters::layers {path} {
    set names {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer] && $layer ni {checkpaint labels end properties}} {
            lappend names $layer
        }
    }
    return [lsort $names]
}

# Distinct x positions of the gates in a cell file
proc parameters::gate_lefts {path layer} {
    set lefts {}
    set current ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect\s+(-?\d+)\s+} $line -> x0]} {
            lappend lefts $x0
        }
    }
    return [lsort -integer -unique $lefts]
}

# Common-centroid pair

parameters::use glomatch::ccpair {type nmos w 0.3 l 0.13 fingers 1}

test ccpair-1.1 {w 0.145 um with one finger is below the minimum} -body {
    parameters::reject pair_w_below pair_check [parameters::arguments {w 0.145}] \
        {w 0\.145 um is below the kit minimum of 0\.15 um}
} -result ok

test ccpair-1.2 {w 0.29 um in two fingers gives a finger below the minimum} -body {
    parameters::reject pair_finger_below pair_check [parameters::arguments {w 0.29 fingers 2}] \
        {w 0\.29 um in 2 fingers gives 0\.145 um a finger, below the kit minimum of 0\.15 um}
} -result ok

test ccpair-1.3 {l 0.125 um is below the minimum} -body {
    parameters::reject pair_l_below pair_check [parameters::arguments {l 0.125}] \
        {l 0\.125 um is below the kit minimum of 0\.13 um}
} -result ok

test ccpair-1.4 {l 0.1325 um is off the grid} -body {
    parameters::reject pair_l_grid pair_check [parameters::arguments {l 0.1325}] \
        {l 0\.1325 um is not on the 0\.005 um grid}
} -result ok

test ccpair-1.5 {fingers 0 is rejected} -body {
    parameters::reject pair_fingers_zero pair_check [parameters::arguments {fingers 0}] \
        {fingers '0' must be a positive integer}
} -result ok

test ccpair-1.6 {type cmos is not a device type} -body {
    parameters::reject pair_type pair_check [parameters::arguments {type cmos}] \
        {type 'cmos' is not a device type}
} -result ok

test ccpair-1.7 {kit nokit is not supported} -body {
    parameters::reject pair_kit pair_check [parameters::arguments {kit nokit}] \
        {kit nokit is not supported}
} -result ok

test ccpair-1.8 {option -ratio is unknown to the pair} -body {
    parameters::reject pair_ratio pair_check [parameters::arguments {ratio {1 1}}] \
        {option '-ratio' is unknown}
} -result ok

test ccpair-1.9 {w nan is garbled} -body {
    parameters::reject pair_w_nan pair_check [parameters::arguments {w nan}] \
        {w 'nan' is not a number in microns}
} -result ok

test ccpair-1.10 {a missing -dir folder is rejected} -body {
    parameters::reject pair_no_folder pair_check [parameters::arguments] \
        {dir '.*absent' is not a folder} absent
} -result ok

test ccpair-1.11 {nmos at w 0.15 um and l 0.13 um builds} -body {
    parameters::build pair_nmos pair_nmos [parameters::arguments {w 0.15}]
} -result pair_nmos.mag

test ccpair-1.12 {nmos pair draws eight units and four dummies at L 0.13 um and W 0.15 um} -body {
    parameters::gates [parameters::cell_path pair_nmos pair_nmos] nmos
} -result {{{0.130 0.150}} 12}

test ccpair-1.13 {nmos pair has ports DA, DB, GA, GB, S and VSS on metal} -body {
    parameters::port_labels [parameters::cell_path pair_nmos pair_nmos]
} -result {DA DB GA GB S VSS}

test ccpair-1.14 {pmos pair in two fingers builds with ports on metal and an n-well} -body {
    parameters::build pair_pmos pair_pmos [parameters::arguments {type pmos w 0.6 fingers 2}]
    list [parameters::port_labels [parameters::cell_path pair_pmos pair_pmos]] \
        [expr {"nwell" in [parameters::layers [parameters::cell_path pair_pmos pair_pmos]]}]
} -result {{DA DB GA GB S VDD} 1}

# Matched array

parameters::use glomatch::matched_array {type nmos w 0.3 l 0.13 fingers 1 count 3 pitch min sources shared direction row}

test array-2.1 {count 0 is rejected} -body {
    parameters::reject array_count_zero array_check [parameters::arguments {count 0}] \
        {count '0' must be a positive integer}
} -result ok

test array-2.2 {count 1.5 is rejected} -body {
    parameters::reject array_count_fraction array_check [parameters::arguments {count 1.5}] \
        {count '1\.5' must be a positive integer}
} -result ok

test array-2.3 {count missing is rejected} -body {
    parameters::reject array_count_missing array_check [parameters::arguments {} {count}] \
        {count '' must be a positive integer}
} -result ok

test array-2.4 {pitch 0.5 um is below the smallest pitch and names it} -body {
    parameters::reject array_pitch_below array_check [parameters::arguments {pitch 0.5}] \
        {pitch 0\.5 um is below the smallest pitch of [0-9.]+ um for this device}
} -result ok

test array-2.5 {pitch one grid step below the smallest is rejected} -body {
    set folder [parameters::fresh_folder array_pitch_probe]
    catch {glomatch::matched_array array_check {*}[parameters::arguments {pitch 0.5}] -dir $folder} message
    regexp {smallest pitch of ([0-9.]+) um} $message -> smallest
    set parameters::smallest $smallest
    set below [format %.3f [expr {$smallest - 0.005}]]
    parameters::reject array_pitch_step array_check [parameters::arguments [list pitch $below]] \
        "pitch $below um is below the smallest pitch"
} -result ok

test array-2.6 {pitch at the smallest value builds with its gates one pitch apart} -body {
    parameters::build array_pitch_smallest array_pitch [parameters::arguments [list pitch $parameters::smallest]]
    set lefts [parameters::gate_lefts [parameters::cell_path array_pitch_smallest array_pitch] nmos]
    set steps {}
    foreach left [lrange $lefts 0 end-1] right [lrange $lefts 1 end] {
        lappend steps [format %.3f [expr {($right - $left) * $parameters::grid_um}]]
    }
    expr {[lsort -unique $steps] eq [format %.3f $parameters::smallest] ? "ok" : $steps}
} -result ok

test array-2.7 {pitch 1.0025 um is off the grid} -body {
    parameters::reject array_pitch_grid array_check [parameters::arguments {pitch 1.0025}] \
        {pitch 1\.0025 um is not on the 0\.005 um grid}
} -result ok

test array-2.8 {pitch 5u is garbled} -body {
    parameters::reject array_pitch_garbled array_check [parameters::arguments {pitch 5u}] \
        {pitch '5u' is not a number in microns}
} -result ok

test array-2.9 {sources both is rejected} -body {
    parameters::reject array_sources array_check [parameters::arguments {sources both}] \
        {sources 'both' is not a source arrangement}
} -result ok

test array-2.10 {direction diagonal is rejected} -body {
    parameters::reject array_direction array_check [parameters::arguments {direction diagonal}] \
        {direction 'diagonal' is not a direction}
} -result ok

test array-2.11 {w 0.145 um is below the minimum} -body {
    parameters::reject array_w_below array_check [parameters::arguments {w 0.145}] \
        {w 0\.145 um is below the kit minimum of 0\.15 um}
} -result ok

test array-2.12 {a row of three builds with five gates and shared sources} -body {
    parameters::build array_row array_row [parameters::arguments]
    list [lindex [parameters::gates [parameters::cell_path array_row array_row] nmos] 1] \
        [parameters::port_labels [parameters::cell_path array_row array_row]]
} -result {5 {D1 D2 D3 G S VSS}}

test array-2.13 {a pmos column of three builds with upright gates and separate sources} -body {
    parameters::build array_column array_column \
        [parameters::arguments {type pmos sources separate direction column}]
    list [parameters::gates [parameters::cell_path array_column array_column] pmos] \
        [parameters::port_labels [parameters::cell_path array_column array_column]]
} -result {{{{0.300 0.130}} 5} {D1 D2 D3 G S1 S2 S3 VDD}}

# Guard ring

parameters::use glomatch::guard_ring {type pwell width 0.3 box {0 0 1 1} space 0.3}

test ring-3.1 {type nwellx is not a ring type} -body {
    parameters::reject ring_type ring_check [parameters::arguments {type nwellx}] \
        {type 'nwellx' is not a ring type}
} -result ok

test ring-3.2 {width 0.295 um is below the minimum} -body {
    parameters::reject ring_width_below ring_check [parameters::arguments {width 0.295}] \
        {width 0\.295 um is below the kit minimum of 0\.3 um}
} -result ok

test ring-3.3 {width 0.3025 um is off the grid} -body {
    parameters::reject ring_width_grid ring_check [parameters::arguments {width 0.3025}] \
        {width 0\.3025 um is not on the 0\.005 um grid}
} -result ok

test ring-3.4 {space -0.1 um is garbled} -body {
    parameters::reject ring_space ring_check [parameters::arguments {space -0.1}] \
        {space '-0\.1' is not a number in microns}
} -result ok

test ring-3.5 {box of three numbers is rejected} -body {
    parameters::reject ring_box_short ring_check [parameters::arguments {box {0 0 1}}] \
        {box '0 0 1' must be four numbers}
} -result ok

test ring-3.6 {box with x1 below x0 is empty} -body {
    parameters::reject ring_box_empty ring_check [parameters::arguments {box {1 0 0 1}}] \
        {box '1 0 0 1' is empty}
} -result ok

test ring-3.7 {box holding x is garbled} -body {
    parameters::reject ring_box_garbled ring_check [parameters::arguments {box {0 0 1 x}}] \
        {box '0 0 1 x' holds 'x'}
} -result ok

test ring-3.8 {box cell without a cell file is rejected} -body {
    parameters::reject ring_box_cell ring_check [parameters::arguments {box cell}] \
        {box cell needs .*ring_check\.mag, which does not exist}
} -result ok

test ring-3.9 {net 1VDD is not a net name} -body {
    parameters::reject ring_net ring_check [parameters::arguments {net 1VDD}] \
        {net '1VDD' must start with a letter}
} -result ok

test ring-3.10 {kit nokit is not supported} -body {
    parameters::reject ring_kit ring_check [parameters::arguments {kit nokit}] \
        {kit nokit is not supported}
} -result ok

test ring-3.11 {a ring alone builds with its tap, contacts and a VSS port} -body {
    parameters::build ring_alone ring_alone [parameters::arguments]
    list [parameters::layers [parameters::cell_path ring_alone ring_alone]] \
        [parameters::port_labels [parameters::cell_path ring_alone ring_alone]]
} -result {{metal1 psubdiff psubdiffcont} VSS}

test ring-3.12 {a ring around a pair joins its VSS port and adds no second one} -body {
    set folder [parameters::fresh_folder ring_pair]
    glomatch::ccpair ring_pair -type nmos -w 0.3 -l 0.13 -fingers 1 -dir $folder
    glomatch::guard_ring ring_pair -type pwell -width 0.3 -box cell -space 0.3 -dir $folder
    parameters::port_labels [file join $folder ring_pair.mag]
} -result {DA DB GA GB S VSS {VSS(no port)}}

test ring-3.13 {an n-well ring around a pmos pair draws one n-well} -body {
    set folder [parameters::fresh_folder ring_pmos]
    glomatch::ccpair ring_pmos -type pmos -w 0.3 -l 0.13 -fingers 1 -dir $folder
    glomatch::guard_ring ring_pmos -type nwell -width 0.3 -box cell -space 0.3 -dir $folder
    lsort -unique [lmap layer [parameters::layers [file join $folder ring_pmos.mag]] {
        expr {$layer in {nwell nsubdiff nsubdiffcont} ? $layer : [continue]}
    }]
} -result {nsubdiff nsubdiffcont nwell}

# Print the summary and leave Magic
cleanupTests
quit -noprompt
