# Device file reader test

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure -verbose {start pass body error}

# Load the package
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require glomatch
set cases [file join $root tests cases]

# Scale and layers
test reader-1.1 {a half-lambda file keeps its coordinates} -body {
    set layers [glomatch::device::read_mag [file join $cases device_half_lambda.mag]]
    dict get $layers pdiff
} -result {{-40 -20 40 20}}

test reader-1.2 {a lambda file is doubled onto the half-lambda grid} -body {
    set layers [glomatch::device::read_mag [file join $cases device_lambda.mag]]
    dict get $layers pdiff
} -result {{-40 -20 40 20}}

test reader-1.3 {the checkpaint layer is left out} -body {
    set layers [glomatch::device::read_mag [file join $cases device_half_lambda.mag]]
    dict exists $layers checkpaint
} -result 0

# Terminals and boxes
test reader-2.1 {terminals join metal to each contact and sort by x} -body {
    set layers [glomatch::device::read_mag [file join $cases device_half_lambda.mag]]
    glomatch::device::terminals $layers pdiffc
} -result {{-35 -10 -20 10} {20 -10 35 10}}

test reader-2.2 {a bounding box is the same in both orders} -body {
    list [glomatch::device::bbox {{0 0 10 10} {-5 3 4 20}}] [glomatch::device::bbox {{-5 3 4 20} {0 0 10 10}}]
} -result {{-5 0 10 20} {-5 0 10 20}}

test reader-2.3 {touching rectangles touch and apart ones do not} -body {
    list [glomatch::device::touch {0 0 10 10} {10 0 20 10}] [glomatch::device::touch {0 0 10 10} {11 0 20 10}]
} -result {1 0}

# Failing inputs
test reader-3.1 {a missing file raises an error} -body {
    glomatch::device::read_mag [file join $cases no_such_device.mag]
} -returnCodes error -match glob -result {couldn't open*}

test reader-3.2 {a garbled line among good ones raises an error} -body {
    glomatch::device::read_mag [file join $cases device_garbled.mag]
} -returnCodes error -match glob -result {glomatch: device file * has an unreadable line 'rect -20 -10 twenty 10'}

test reader-3.3 {a file with no rectangles raises an error} -body {
    glomatch::device::read_mag [file join $cases device_empty.mag]
} -returnCodes error -match glob -result {glomatch: device file * holds no geometry}

# Report and exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
