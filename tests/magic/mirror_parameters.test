# Mirror parameter checks

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

# Report each case as it runs
# Magic's argv holds Magic's own options, so it is not handed to tcltest.
tcltest::configure -verbose {start pass body error}

# Locate the project and its run folder
namespace eval parameters {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rundir [file join $root build tests mirror_parameters]
    variable cell mirror_check
    variable generator glomatch::mirror
    variable good {type nmos w 0.6 l 0.13 fingers 1 ratio {1 4}}
    variable grid_um 0.005
}

# Load the package
lappend auto_path [file join $parameters::root lib]
package require glomatch

# Load the shared helpers
source [file join [file dirname [info script]] parameters.tcl]

# Setting

test parameters-0.1 {Magic runs with the ihp-sg13g2 technology loaded} -body {
    tech name
} -result ihp-sg13g2

test parameters-0.2 {the good values build a cell} -body {
    parameters::build good_values $parameters::cell [parameters::arguments]
} -result mirror_check.mag

# Unit width

test parameters-1.1 {w 0.145 um with one finger is below the minimum} -body {
    parameters::reject w_below_minimum $parameters::cell [parameters::arguments {w 0.145}] \
        {w 0\.145 um is below the kit minimum of 0\.15 um}
} -result ok

test parameters-1.2 {w 0.29 um in two fingers gives a finger below the minimum} -body {
    parameters::reject finger_below_minimum $parameters::cell [parameters::arguments {w 0.29 fingers 2}] \
        {w 0\.29 um in 2 fingers gives 0\.145 um a finger, below the kit minimum of 0\.15 um}
} -result ok

test parameters-1.3 {w 1 um cannot be split into three fingers on the grid} -body {
    parameters::reject w_split_off_grid $parameters::cell [parameters::arguments {w 1 fingers 3}] \
        {w 1 um cannot be split into 3 fingers on the 0\.005 um grid}
} -result ok

test parameters-1.4 {w 0.1525 um with one finger is off the grid} -body {
    parameters::reject w_off_grid $parameters::cell [parameters::arguments {w 0.1525}] \
        {w 0\.1525 um .*0\.005 um grid}
} -result ok

test parameters-1.5 {w 4u is garbled} -body {
    parameters::reject w_with_unit $parameters::cell [parameters::arguments {w 4u}] \
        {w '4u' is not a number}
} -result ok

test parameters-1.6 {w abc is garbled} -body {
    parameters::reject w_letters $parameters::cell [parameters::arguments {w abc}] \
        {w 'abc' is not a number}
} -result ok

test parameters-1.7 {w empty is rejected} -body {
    parameters::reject w_empty $parameters::cell [parameters::arguments {w {}}] \
        {w '' is not a number}
} -result ok

test parameters-1.8 {w missing is rejected} -body {
    parameters::reject w_missing $parameters::cell [parameters::arguments {} w] \
        {w '' is not a number}
} -result ok

test parameters-1.9 {w nan is garbled} -body {
    parameters::reject w_nan $parameters::cell [parameters::arguments {w nan}] \
        {^glomatch: w 'nan' }
} -result ok

test parameters-1.10 {w inf is garbled} -body {
    parameters::reject w_inf $parameters::cell [parameters::arguments {w inf}] \
        {^glomatch: w 'inf' }
} -result ok

test parameters-1.11 {w 0x10 in hex is garbled} -body {
    parameters::reject w_hex $parameters::cell [parameters::arguments {w 0x10}] \
        {w '0x10' is not a number}
} -result ok

# Gate length

test parameters-2.1 {l 0.125 um is below the minimum} -body {
    parameters::reject l_below_minimum $parameters::cell [parameters::arguments {l 0.125}] \
        {l 0\.125 um is below the kit minimum of 0\.13 um}
} -result ok

test parameters-2.2 {l 0.1325 um is off the grid} -body {
    parameters::reject l_off_grid $parameters::cell [parameters::arguments {l 0.1325}] \
        {l 0\.1325 um is not on the 0\.005 um grid}
} -result ok

test parameters-2.3 {l 130n is garbled} -body {
    parameters::reject l_with_unit $parameters::cell [parameters::arguments {l 130n}] \
        {l '130n' is not a number}
} -result ok

test parameters-2.4 {l abc is garbled} -body {
    parameters::reject l_letters $parameters::cell [parameters::arguments {l abc}] \
        {l 'abc' is not a number}
} -result ok

test parameters-2.5 {l empty is rejected} -body {
    parameters::reject l_empty $parameters::cell [parameters::arguments {l {}}] \
        {l '' is not a number}
} -result ok

test parameters-2.6 {l missing is rejected} -body {
    parameters::reject l_missing $parameters::cell [parameters::arguments {} l] \
        {l '' is not a number}
} -result ok

test parameters-2.7 {l nan is garbled} -body {
    parameters::reject l_nan $parameters::cell [parameters::arguments {l nan}] \
        {^glomatch: l 'nan' }
} -result ok

test parameters-2.8 {l inf is garbled} -body {
    parameters::reject l_inf $parameters::cell [parameters::arguments {l inf}] \
        {^glomatch: l 'inf' }
} -result ok

# Fingers

test parameters-3.1 {fingers 0 is rejected} -body {
    parameters::reject fingers_zero $parameters::cell [parameters::arguments {fingers 0}] \
        {fingers '0' must be a positive integer}
} -result ok

test parameters-3.2 {fingers -1 is rejected} -body {
    parameters::reject fingers_negative $parameters::cell [parameters::arguments {fingers -1}] \
        {fingers '-1' must be a positive integer}
} -result ok

test parameters-3.3 {fingers 1.5 is rejected} -body {
    parameters::reject fingers_fraction $parameters::cell [parameters::arguments {fingers 1.5}] \
        {fingers '1\.5' must be a positive integer}
} -result ok

test parameters-3.4 {fingers two is garbled} -body {
    parameters::reject fingers_word $parameters::cell [parameters::arguments {fingers two}] \
        {fingers 'two' must be a positive integer}
} -result ok

test parameters-3.5 {fingers empty is rejected} -body {
    parameters::reject fingers_empty $parameters::cell [parameters::arguments {fingers {}}] \
        {fingers '' must be a positive integer}
} -result ok

test parameters-3.6 {fingers missing is rejected} -body {
    parameters::reject fingers_missing $parameters::cell [parameters::arguments {} fingers] \
        {fingers '' must be a positive integer}
} -result ok

test parameters-3.7 {fingers 010 with a leading zero is rejected} -body {
    parameters::reject fingers_leading_zero $parameters::cell [parameters::arguments {fingers 010}] \
        {fingers '010' must be a positive integer}
} -result ok

# Ratio

test parameters-4.1 {ratio {1} has no output} -body {
    parameters::reject ratio_single $parameters::cell [parameters::arguments {ratio {1}}] \
        {ratio '1' must be a list of at least two positive integers}
} -result ok

test parameters-4.2 {ratio {1 0} has an empty output} -body {
    parameters::reject ratio_zero $parameters::cell [parameters::arguments {ratio {1 0}}] \
        {ratio '1 0' holds '0', which is not a positive integer}
} -result ok

test parameters-4.3 {ratio {1 -2} has a negative output} -body {
    parameters::reject ratio_negative $parameters::cell [parameters::arguments {ratio {1 -2}}] \
        {ratio '1 -2' holds '-2', which is not a positive integer}
} -result ok

test parameters-4.4 {ratio {1 2.5} has a fractional output} -body {
    parameters::reject ratio_fraction $parameters::cell [parameters::arguments {ratio {1 2.5}}] \
        {ratio '1 2\.5' holds '2\.5', which is not a positive integer}
} -result ok

test parameters-4.5 {ratio {1 x} is garbled} -body {
    parameters::reject ratio_letter $parameters::cell [parameters::arguments {ratio {1 x}}] \
        {ratio '1 x' holds 'x', which is not a positive integer}
} -result ok

test parameters-4.6 {ratio {0 4} has an empty reference} -body {
    parameters::reject ratio_zero_reference $parameters::cell [parameters::arguments {ratio {0 4}}] \
        {ratio '0 4' holds '0', which is not a positive integer}
} -result ok

test parameters-4.7 {ratio empty is rejected} -body {
    parameters::reject ratio_empty $parameters::cell [parameters::arguments {ratio {}}] \
        {ratio '' must be a list of at least two positive integers}
} -result ok

test parameters-4.8 {ratio with an unbalanced brace is not a list} -body {
    parameters::reject ratio_unbalanced $parameters::cell [parameters::arguments [list ratio "1 \{4"]] \
        {ratio '1 \{4' must be a list of at least two positive integers}
} -result ok

test parameters-4.9 {ratio missing is rejected} -body {
    parameters::reject ratio_missing $parameters::cell [parameters::arguments {} ratio] \
        {ratio '' must be a list of at least two positive integers}
} -result ok

test parameters-4.10 {ratio {1 010} with a leading zero is rejected} -body {
    parameters::reject ratio_leading_zero $parameters::cell [parameters::arguments {ratio {1 010}}] \
        {ratio '1 010' holds '010', which is not a positive integer}
} -result ok

# Type, kit, name

test parameters-5.1 {type cmos is not a device type} -body {
    parameters::reject type_cmos $parameters::cell [parameters::arguments {type cmos}] \
        {type 'cmos' is not a device type, use nmos or pmos}
} -result ok

test parameters-5.2 {type empty is rejected} -body {
    parameters::reject type_empty $parameters::cell [parameters::arguments {type {}}] \
        {type '' is not a device type, use nmos or pmos}
} -result ok

test parameters-5.3 {type missing is rejected} -body {
    parameters::reject type_missing $parameters::cell [parameters::arguments {} type] \
        {type '' is not a device type, use nmos or pmos}
} -result ok

test parameters-5.4 {kit nokit is not supported} -body {
    parameters::reject kit_unknown $parameters::cell [parameters::arguments {kit nokit}] \
        {kit nokit is not supported, the only kit is ihp-sg13g2}
} -result ok

test parameters-5.5 {cell name 1abc does not start with a letter} -body {
    parameters::reject name_digit 1abc [parameters::arguments] \
        {cell name '1abc' must start with a letter}
} -result ok

# Options and folder

test parameters-6.1 {option -width is unknown} -body {
    parameters::reject option_unknown $parameters::cell [concat [parameters::arguments] {-width 4}] \
        {option '-width' is unknown}
} -result ok

test parameters-6.2 {an odd option list is rejected} -body {
    parameters::reject option_odd $parameters::cell [concat [parameters::arguments] {-kit}] \
        {options '.*' must come in pairs}
} -result ok

test parameters-6.3 {a missing -dir folder is rejected} -body {
    parameters::reject dir_missing $parameters::cell [parameters::arguments] \
        {dir '.*absent' is not a folder} absent
} -result ok

test parameters-6.4 {an option without its dash is rejected} -body {
    parameters::reject option_no_dash $parameters::cell [concat [parameters::arguments {} w] {w 0.6}] \
        {option 'w' is unknown}
} -result ok

test parameters-6.5 {an option with two dashes is rejected} -body {
    parameters::reject option_two_dashes $parameters::cell [concat [parameters::arguments {} w] {--w 0.6}] \
        {option '--w' is unknown}
} -result ok

# Cells at the limits

test parameters-7.1 {nmos at w 0.15 um and l 0.13 um builds} -body {
    parameters::build nmos_limit nmos_limit \
        [parameters::arguments {type nmos w 0.15 l 0.13 fingers 1 ratio {1 1}}]
} -result nmos_limit.mag

test parameters-7.2 {nmos at the limits draws every gate at L 0.13 um and W 0.15 um} -body {
    parameters::gates [parameters::cell_path nmos_limit nmos_limit] nmos
} -result {{{0.130 0.150}} 4}

test parameters-7.3 {nmos 1:1 cell has ports IN, OUT and VSS on metal} -body {
    parameters::port_labels [parameters::cell_path nmos_limit nmos_limit]
} -result {IN OUT VSS}

test parameters-7.4 {pmos at w 0.3 um in two fingers builds} -body {
    parameters::build pmos_limit pmos_limit \
        [parameters::arguments {type pmos w 0.3 l 0.13 fingers 2 ratio {1 2 4}}]
} -result pmos_limit.mag

test parameters-7.5 {pmos at the limits draws every gate at L 0.13 um and W 0.15 um} -body {
    parameters::gates [parameters::cell_path pmos_limit pmos_limit] pmos
} -result {{{0.130 0.150}} 16}

test parameters-7.6 {pmos 1:2:4 cell has ports IN, OUT1, OUT2 and VDD on metal} -body {
    parameters::port_labels [parameters::cell_path pmos_limit pmos_limit]
} -result {IN OUT1 OUT2 VDD}

# Print the summary and leave Magic
cleanupTests
quit -noprompt
