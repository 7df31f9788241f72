# Magic batch driver for one cell

# Read the cell name and folders
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
set cell $env(GLOMATCH_CELL)
set folder [file normalize $env(GLOMATCH_MAG)]
set gds_folder [file normalize $env(GLOMATCH_GDS)]
set spice_folder [file normalize $env(GLOMATCH_SPICE)]
file mkdir $folder $gds_folder $spice_folder
puts "magic_cell: drawing $cell"

# Remove the cell's old outputs
# Delete them first, so that a stale file never passes for a new one.
file delete [file join $folder $cell.mag] [file join $gds_folder $cell.gds] \
    [file join $spice_folder $cell.spice] [file join $spice_folder $cell.ext]

# Run the cell's layout script
# Exit non-zero on any error, since Magic itself ends with status 0 after a failed script.
if {[catch {
    package require glomatch
    source [file join $root layout $cell.tcl]
    if {![file exists [file join $folder $cell.mag]]} {
        error "layout/$cell.tcl wrote no $cell.mag"
    }

    # Write the GDS view
    load $cell
    gds write [file join $gds_folder $cell.gds]

    # Write the extracted netlist
    extract path $spice_folder
    extract all
    ext2spice lvs
    ext2spice -p $spice_folder -o [file join $spice_folder $cell.spice]
    if {![file exists [file join $spice_folder $cell.spice]]} {
        error "extraction wrote no $cell.spice"
    }
} message]} {
    puts stderr "magic_cell: $cell failed: $message"
    exit 1
}
puts "magic_cell: wrote $cell.mag, $cell.gds and $cell.spice"
quit -noprompt
