# Magic batch driver for one cell

# Read the cell name and folders
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
set cell $env(GLOMATCH_CELL)
set folder [file normalize $env(GLOMATCH_MAG)]
set gds_folder [file normalize $env(GLOMATCH_GDS)]
file mkdir $folder $gds_folder
puts "magic_cell: drawing $cell"

# Run the cell's layout script
# Exit non-zero on any error, since Magic itself ends with status 0 after a failed script.
if {[catch {
    package require glomatch
    source [file join $root layout $cell.tcl]
    if {![file exists [file join $folder $cell.mag]]} {
        error "layout/$cell.tcl wrote no $cell.mag"
    }

    # Write the GDS view
    load [file join $folder $cell]
    gds write [file join $gds_folder $cell.gds]
} message]} {
    puts stderr "magic_cell: $cell failed: $message"
    exit 1
}
puts "magic_cell: wrote $cell.mag and $cell.gds"
quit -noprompt
