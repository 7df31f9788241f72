#!/usr/bin/env tclsh
# M2 size sweep of the active-feedback MLSA

# Usage: tools/m2_sweep.tcl CORNER WIDTH/LENGTH ...
# Runs the search bench of study_af at one corner with M2 of mlsa_af resized, once per size,
# each in its own copy of the project under build/m2_sweep, and prints one line per size.
# Sizes are in um, for example 2/0.13 for the drawn M2, 0.5/0.52 for a narrower and longer one.
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2} {
    puts stderr "usage: tools/m2_sweep.tcl CORNER WIDTH/LENGTH ..."
    exit 1
}
set corner [lindex $argv 0]
set sizes [lrange $argv 1 end]
set drawn {XM2 SP VRES MLS VSS sg13_lv_nmos w=2u l=0.13u}

# Read and write whole files
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Make one copy of the project per size
set jobs {}
foreach size $sizes {
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $size -> width length]} {
        puts stderr "m2_sweep: cannot read size $size"
        exit 1
    }
    set copy [file join $root build m2_sweep [string map {/ _} $size]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {cells benches signoff} {
        file copy [file join $root $folder] [file join $copy $folder]
    }

    # Resize M2 in the copy
    set path [file join $copy cells mlsa_af.spice]
    set text [slurp $path]
    if {[string first $drawn $text] < 0} {
        puts stderr "m2_sweep: the drawn M2 line is not in cells/mlsa_af.spice"
        exit 1
    }
    spill $path [string map [list $drawn "XM2 SP VRES MLS VSS sg13_lv_nmos w=${width}u l=${length}u"] $text]
    puts "m2_sweep: running M2 $width/$length um at $corner"
    flush stdout

    # Start the search bench in the copy
    set log [file join $copy sweep.log]
    set command [list signoff sim signoff/mlsa_study.toml search_af --schematic --corner $corner -j 1]
    lappend jobs $size $copy $log [open "| sh -c {cd $copy && exec [join $command] > $log 2>&1}" r]
}

# Collect each run's figures
foreach {size copy log channel} $jobs {
    catch {close $channel}
    set line "no figures"
    foreach row [split [slurp $log] \n] {
        if {[regexp {^search_af \S+: (.*)$} $row -> figures]} {
            set line $figures
        }
    }
    puts "M2 $size um: $line"
}
