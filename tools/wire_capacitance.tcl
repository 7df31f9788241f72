# Match line wire capacitance

# Run in Magic batch with the kit's start-up file, from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tools/wire_capacitance.tcl
# GLOMATCH_WIRE names the scratch folder for the drawn cell and its netlist, build/wire by default.

# Set the drawn geometry
# Read the minimum Metal2 width and spacing, M2.a and M2.b, in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-drc.tech.
set metal2_width 0.20
set metal2_spacing 0.21
set cell_width 4.5
set short_cells 10
set long_cells 20

# Keep the two test structures 20 um apart
# Space them beyond the extractor's 8 um side halo, so that neither couples to the other.
set structure_gap 20.0

# Find the folders
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(GLOMATCH_WIRE)]} {
    set folder [file normalize $env(GLOMATCH_WIRE)]
} else {
    set folder [file join $root build wire]
}
set extract_tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]

# Read one Metal2 coefficient from the kit's extraction rules
# Take the first match, which lies in the nominal variant, before the corner variants.
proc read_coefficient {tech keyword} {
    set channel [open $tech]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$keyword\\s+allm2\\s+metal2\\s+(.*)\$" $line -> values]} {
            return $values
        }
    }
    error "no $keyword line for allm2 in $tech"
}

# Convert a SPICE value to femtofarads
proc femtofarads {value} {
    array set scale {a 1e-3 f 1 p 1e3 n 1e6}
    if {[regexp {^([-+0-9.eE]+)([afpn]?)$} $value -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {$number*1e15}]
        }
        return [expr {$number*$scale($suffix)}]
    }
    error "unreadable capacitance $value"
}

# Paint three parallel Metal2 wires
# Put the match line in the middle, with a rail below and a word line above.
proc draw_wires {suffix bottom length width spacing} {
    set pitch [expr {$width + $spacing}]
    set index 0
    foreach net {RAIL ML WL} {
        set lower [expr {$bottom + $index*$pitch}]
        box 0um ${lower}um ${length}um [expr {$lower + $width}]um
        paint metal2
        label ${net}_$suffix c metal2
        incr index
    }
}

# Count DRC errors in the whole edit cell
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    return [drc listall count total]
}

if {[catch {
    if {[tech name] ne "ihp-sg13g2"} {
        error "the kit's technology is not loaded; run with its start-up file"
    }
    file mkdir $folder
    cd $folder
    puts "wire_capacitance: working in $folder"

    # Remove the outputs of an earlier run
    # Delete them first, since Magic would load a saved cell and paint over it.
    file delete match_line_wire.mag match_line_wire.ext match_line_wire.spice

    # Estimate by hand from the kit's values
    # Magic rounds the sidewall offset to its 5 nm grid, so this reads a little above the extraction.
    lassign [read_coefficient $extract_tech defaultsidewall] sidewall offset
    set areacap [lindex [read_coefficient $extract_tech defaultareacap] 0]
    set perimeter [lindex [read_coefficient $extract_tech defaultperimeter] 0]
    puts "wire_capacitance: kit Metal2 sidewall $sidewall aF/um / (spacing + $offset um), area $areacap aF/um2, fringe $perimeter aF/um"
    set hand_coupling [expr {$sidewall/($metal2_spacing + $offset)/1000.0}]
    set hand_area [expr {$areacap*$metal2_width/1000.0}]
    set hand_per_um [expr {2*$hand_coupling + $hand_area}]
    puts [format "wire_capacitance: hand estimate %.4f fF/um, two neighbours of %.4f fF/um and area %.4f fF/um, shielded fringe left out" \
        $hand_per_um $hand_coupling $hand_area]

    # Confirm that the rules are the minimum
    # Draw one grid step under each rule, which must fail, so that a changed kit rule shows here.
    load rule_probe
    draw_wires WIDTH 0 10 [expr {$metal2_width - 0.005}] 1.0
    draw_wires SPACING 10 10 $metal2_width [expr {$metal2_spacing - 0.005}]
    drc_errors
    set reasons [join [lsort -unique [lmap {reason boxes} [drc listall why] {set reason}]] ", "]
    if {![string match "*M2.a*" $reasons] || ![string match "*M2.b*" $reasons]} {
        error "narrower or closer Metal2 drew without M2.a and M2.b errors: $reasons"
    }
    puts "wire_capacitance: one grid step under width $metal2_width um and spacing $metal2_spacing um fails: $reasons"

    # Draw the short and the long structure
    set short_length [expr {$short_cells*$cell_width}]
    set long_length [expr {$long_cells*$cell_width}]
    load match_line_wire
    draw_wires SHORT 0 $short_length $metal2_width $metal2_spacing
    draw_wires LONG $structure_gap $long_length $metal2_width $metal2_spacing
    set errors [drc_errors]
    if {$errors != 0} {
        error "the drawn wires have $errors DRC errors"
    }
    puts "wire_capacitance: drew $short_length um and $long_length um wires, DRC clean"
    save match_line_wire

    # Extract every capacitor
    extract all
    ext2spice cthresh 0
    ext2spice -o match_line_wire.spice
    puts "wire_capacitance: extracted [file join $folder match_line_wire.spice]"

    # Add up the capacitors on each match line
    foreach suffix {SHORT LONG} {
        set coupling($suffix) 0.0
        set ground($suffix) 0.0
    }
    set channel [open match_line_wire.spice]
    set netlist [read $channel]
    close $channel
    foreach line [split $netlist "\n"] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        foreach suffix {SHORT LONG} {
            set line_net ML_$suffix
            if {$first ne $line_net && $second ne $line_net} {
                continue
            }
            set other [expr {$first eq $line_net ? $second : $first}]
            if {[string match "*_$suffix" $other]} {
                set coupling($suffix) [expr {$coupling($suffix) + [femtofarads $value]}]
            } else {
                set ground($suffix) [expr {$ground($suffix) + [femtofarads $value]}]
            }
        }
    }
    foreach suffix {SHORT LONG} {
        if {$coupling($suffix) == 0.0 || $ground($suffix) == 0.0} {
            error "no coupling or ground capacitor on ML_$suffix"
        }
        puts [format "wire_capacitance: ML_%s coupling %.4f fF, ground %.4f fF" \
            $suffix $coupling($suffix) $ground($suffix)]
    }

    # Subtract the short structure from the long one
    # Take the difference, so that the wire ends drop out as they do inside an array.
    set length [expr {$long_length - $short_length}]
    set coupling_per_um [expr {($coupling(LONG) - $coupling(SHORT))/$length}]
    set ground_per_um [expr {($ground(LONG) - $ground(SHORT))/$length}]
    set per_um [expr {$coupling_per_um + $ground_per_um}]
    puts [format "wire_capacitance: per um, coupling to both neighbours %.4f fF, ground %.4f fF" \
        $coupling_per_um $ground_per_um]

    # Print the figures
    puts [format "wire_ff_per_um = %.4f" $per_um]
    puts [format "wire_ff_per_cell = %.4f" [expr {$per_um*$cell_width}]]
} message]} {
    puts stderr "wire_capacitance: failed: $message"
    exit 1
}
quit -noprompt
