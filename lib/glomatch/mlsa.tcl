# glomatch match-line sense amplifiers

namespace eval glomatch::mlsa {
    # Device sizes: name, type, total width in um, length in um, fingers
    # M2, MSF, SF and MF may still change. M2 has room for eight fingers of up to 1 um, MF for ten
    # of up to 0.5 um in an even count, and MSF and SF together for about 1.2 um more row in fingers
    # of up to 1 um. IP's fingers fit up to 0.39 um, and IP has room for two of them before IN
    # reaches the array's n-well. check_room stops a drawing that leaves this room.
    variable devices {
        MSB pmos 2    0.13 2
        MSF pmos 6    0.13 6
        SF  pmos 6    0.13 6
        MF  pmos 4    0.13 8
        M2  nmos 3    0.13 3
        M1  nmos 1    0.13 2
        M3  pmos 0.15 2    1
        IP  pmos 0.74 0.13 2
        IN  nmos 1.5  0.13 2
        K1  nmos 0.3  0.13 1
        K2  nmos 0.3  0.13 1
        R1  nmos 0.6  0.13 1
        R2  nmos 0.3  0.13 1
        R3  nmos 0.3  0.13 1
        MP  pmos 0.3  0.13 1
    }

    # Devices of the conventional amplifier
    variable conventional {MSB M1 M3 IP IN K1 K2 R1 R2 MP}

    # Sense resistor RS, width and length in um
    variable resistor {0.5 12.5}

    # Cell pitch in um
    variable width 16.4
    variable height 7.77

    # Match line, bottom and top edges in um
    variable match_line {3.805 3.965}

    # Metal2 tracks of the column, left and right edges in um
    # The VBIAS, VFB and EN tracks sit over the gate pads of M3, MF and MP.
    variable tracks {
        VBIAS {5.46 5.66}
        VFB   {5.92 6.12}
        VDDSA {6.36 6.56}
        VSS   {6.80 7.00}
        RST   {7.24 7.44}
        SWOFF {7.68 7.88}
        VRES  {8.12 8.32}
        MLOFF {8.56 8.76}
        EN    {9.79 9.99}
    }

    # Metal3 stubs at the left edge, bottom and top edges in um
    # SP leaves the active-feedback cell where MLS leaves the conventional one.
    variable stubs {
        SP    {1.155 1.355}
        MLSO  {3.40 3.60}
        VDDML {4.87 5.07}
        XB    {6.90 7.10}
    }

    # Metal3 lines from gate pads to their tracks, bottom edges in um
    # RST has a line in each half, and EN one in the upper half.
    variable gate_lines {
        RST       0.45
        VRES      2.605
        RST_UPPER 5.60
        SWOFF     6.225
        EN_UPPER  6.615
    }

    # Bottom edges of the device rows in um, and the top edge of the row under the top rail
    # The sense-supply well holds the rows sense and feed, the match-line supply well the row supply.
    variable rows {
        bottom 0.66
        sense  0.90
        reset  1.73
        feed   2.31
        supply 5.23
        top    7.11
    }

    # Metal1 buses, bottom and top edges in um
    variable buses {
        sense_supply {0.52 0.74}
        sense_point  {1.41 1.57}
        feedback     {1.65 1.81}
        feed_low     {1.99 2.15}
        sense_line   {3.26 3.42}
        supply_low   {4.89 5.05}
        feedback_top {6.19 6.35}
        supply_high  {6.39 6.55}
    }

    # Geometry of the placed devices, and the Metal2 risers drawn
    variable placed {}
    variable risers {}
}

# Paint one rectangle in um
proc glomatch::mlsa::paint {layer x0 y0 x1 y1} {
    glomatch::tcam::paint_um $layer $x0 $y0 $x1 $y1
}

# Look up one device's size
# Returns the type, the finger width, the length and the fingers.
proc glomatch::mlsa::size {name} {
    variable devices
    foreach {device type width length fingers} $devices {
        if {$device eq $name} {
            return [list $type [expr {double($width) / $fingers}] $length $fingers]
        }
    }
    return -code error "glomatch: device $name is not in the MLSA table"
}

# Draw one transistor from painted layers
# X is the left edge of the diffusion, or its right edge with -anchor right, and Y its bottom.
# The gates join on a poly bar above or below, which ends in a gate pad at one side or reaches
# a neighbour's pad. Returns the diffusion box, the strip centres and the pad.
proc glomatch::mlsa::transistor {name x y args} {
    variable placed
    set options [glomatch::options {bar top pad right anchor left reach {} draw 1} $args]
    dict with options {}
    lassign [size $name] type finger length fingers
    set diffusion [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "pmos" ? "pdc" : "ndc"}]

    # Give a finger narrower than a contact a dogbone, so that its box is a contact high
    set narrow [expr {$finger < 0.30}]
    set gap [expr {$narrow ? 0.22 : 0.19}]
    set pitch [expr {$length + 2 * $gap}]
    set span [expr {0.30 + $fingers * $pitch}]
    set x0 [expr {$anchor eq "right" ? $x - $span : $x}]
    set x1 [expr {$x0 + $span}]
    set y0 $y
    set y1 [expr {$y + ($narrow ? 0.30 : $finger)}]
    set middle [expr {($y0 + $y1) / 2}]
    set channel0 [expr {$middle - $finger / 2}]
    set channel1 [expr {$middle + $finger / 2}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x0 + 0.15 + $k * $pitch}]
    }

    # Place the bar 70 nm off the diffusion and the pad beside it
    if {$bar eq "top"} {
        set bar_y0 [expr {$y1 + 0.07}]
        set bar_y1 [expr {$y1 + 0.20}]
        set gate_y0 [expr {$channel0 - 0.18}]
        set gate_y1 $bar_y1
        set pad_y0 [expr {$y1 - 0.10}]
        set cut_y [expr {$y1 + 0.05}]
        set metal_y0 [expr {$y1 - 0.08}]
        set via_y [expr {$y1 + 0.095}]
    } else {
        set bar_y0 [expr {$y0 - 0.20}]
        set bar_y1 [expr {$y0 - 0.07}]
        set gate_y0 $bar_y0
        set gate_y1 [expr {$channel1 + 0.18}]
        set pad_y0 [expr {$y0 - 0.20}]
        set cut_y [expr {$y0 - 0.05}]
        set metal_y0 [expr {$y0 - 0.27}]
        set via_y [expr {$y0 - 0.095}]
    }
    set bar_x0 [expr {[lindex $strips 0] + $gap}]
    set bar_x1 [expr {[lindex $strips end] - $gap}]
    set side $pad
    set pad {}
    if {$side eq "right"} {
        set pad_x [expr {$x1 + 0.24}]
        set bar_x1 [expr {$x1 + 0.39}]
    } elseif {$side eq "left"} {
        set pad_x [expr {$x0 - 0.24}]
        set bar_x0 [expr {$x0 - 0.39}]
    }
    if {$reach ne ""} {
        set bar_x0 [expr {min($bar_x0, $reach)}]
        set bar_x1 [expr {max($bar_x1, $reach)}]
    }
    set geometry [dict create type $type x0 $x0 x1 $x1 y0 $y0 y1 $y1 strips $strips via_y $via_y]
    if {$side ne "none"} {
        set pad [list [expr {$pad_x - 0.13}] $metal_y0 [expr {$pad_x + 0.13}] [expr {$metal_y0 + 0.35}]]
        dict set geometry pad $pad
        dict set geometry pad_x $pad_x
    }
    dict set placed $name $geometry
    if {!$draw} {
        return $geometry
    }

    # Paint the diffusion
    if {$narrow} {
        paint $diffusion [lindex $strips 0] $channel0 [lindex $strips end] $channel1
        foreach strip $strips {
            paint $diffusion [expr {$strip - 0.15}] $y0 [expr {$strip + 0.15}] $y1
        }
    } else {
        paint $diffusion $x0 $y0 $x1 $y1
    }

    # Paint the contact strips
    foreach strip $strips {
        if {$narrow} {
            paint $contact [expr {$strip - 0.08}] [expr {$middle - 0.08}] [expr {$strip + 0.08}] [expr {$middle + 0.08}]
            paint metal1 [expr {$strip - 0.08}] [expr {$middle - 0.13}] [expr {$strip + 0.08}] [expr {$middle + 0.13}]
        } else {
            paint $contact [expr {$strip - 0.08}] [expr {$y0 + 0.07}] [expr {$strip + 0.08}] [expr {$y1 - 0.07}]
            paint metal1 [expr {$strip - 0.08}] [expr {$y0 + 0.02}] [expr {$strip + 0.08}] [expr {$y1 - 0.02}]
        }
    }

    # Paint the gates and the bar
    for {set k 0} {$k < $fingers} {incr k} {
        set left [expr {[lindex $strips $k] + $gap}]
        paint poly $left $gate_y0 [expr {$left + $length}] $gate_y1
    }
    paint poly $bar_x0 $bar_y0 $bar_x1 $bar_y1

    # Paint the gate pad
    if {$pad ne ""} {
        paint poly [expr {$pad_x - 0.15}] $pad_y0 [expr {$pad_x + 0.15}] [expr {$pad_y0 + 0.30}]
        paint pc [expr {$pad_x - 0.08}] [expr {$cut_y - 0.08}] [expr {$pad_x + 0.08}] [expr {$cut_y + 0.08}]
        paint metal1 {*}$pad
    }
    return $geometry
}

# Read one value of a placed device
proc glomatch::mlsa::device {name key} {
    variable placed
    return [dict get $placed $name $key]
}

# Centre of one strip of a placed device
proc glomatch::mlsa::strip {name index} {
    return [lindex [device $name strips] $index]
}

# First and last strip centres of one parity, even or odd
proc glomatch::mlsa::ends {name parity} {
    set strips [device $name strips]
    set first [expr {$parity eq "even" ? 0 : 1}]
    set last [expr {[llength $strips] - 1}]
    if {$last % 2 != $first} {
        incr last -1
    }
    return [list [lindex $strips $first] [lindex $strips $last]]
}

# Indices of the strips of one parity
proc glomatch::mlsa::parity {name parity} {
    set indices {}
    for {set k [expr {$parity eq "even" ? 0 : 1}]} {$k < [llength [device $name strips]]} {incr k 2} {
        lappend indices $k
    }
    return $indices
}

# Test whether a device belongs to a kind
proc glomatch::mlsa::drawn {name kind} {
    variable conventional
    return [expr {$kind eq "active" || ($kind eq "conventional" && $name in $conventional)}]
}

# Centre of a track in um
proc glomatch::mlsa::track {net} {
    variable tracks
    lassign [dict get $tracks $net] x0 x1
    return [expr {($x0 + $x1) / 2}]
}

# Centre of a left-edge stub or a gate line in um
proc glomatch::mlsa::level {net} {
    variable stubs
    variable gate_lines
    if {[dict exists $stubs $net]} {
        return [expr {[lindex [dict get $stubs $net] 0] + 0.10}]
    }
    return [expr {[dict get $gate_lines $net] + 0.10}]
}

# Paint a square via cut centred on a point
proc glomatch::mlsa::cut {layer x y} {
    paint $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop Metal2 onto Metal1 at a point
# Pad the Metal1 to the via's end-of-line enclosure along y, or along x on a horizontal bus.
proc glomatch::mlsa::via1 {x y {along y}} {
    cut via1 $x $y
    if {$along eq "y"} {
        paint metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        paint metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    }
    paint metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
}

# Join Metal2 to a Metal3 line at a point
proc glomatch::mlsa::via2 {x y} {
    cut via2 $x $y
    paint metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    paint metal3 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
}

# Record a piece of Metal2 for the track check
proc glomatch::mlsa::record {x0 y0 x1 y1} {
    variable risers
    lappend risers [list $x0 $y0 $x1 $y1]
}

# Run a vertical Metal2 riser with a via at each end
# The lower end drops to Metal1 and the upper end rises to Metal3, or the reverse with rise low.
# Lengthen a short riser to keep the Metal2 minimum area of 0.144 um2.
proc glomatch::mlsa::riser {x low high {rise high}} {
    set y0 [expr {min($low, $high) - 0.15}]
    set y1 [expr {max($low, $high) + 0.15}]
    set short [expr {0.72 - ($y1 - $y0)}]
    if {$short > 0} {
        set y0 [expr {$y0 - $short / 2}]
        set y1 [expr {$y1 + $short / 2}]
    }
    paint metal2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
    record [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
    if {$rise eq "high"} {
        via1 $x $low
        via2 $x $high
    } else {
        via2 $x $low
        via1 $x $high
    }
}

# Stack both vias on one point, with Metal2 of the minimum area
proc glomatch::mlsa::stack {x y} {
    via1 $x $y
    via2 $x $y
    paint metal2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    record [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
}

# Join a via point to a Metal3 line
# Stack the vias when the point lies on the line, else run a riser between them.
proc glomatch::mlsa::reach {x y level} {
    if {abs($y - $level) < 0.005} {
        stack $x $y
    } elseif {$y > $level} {
        riser $x $level $y low
    } else {
        riser $x $y $level
    }
}

# Run a horizontal Metal3 line of 0.2 um from its bottom edge
# Stop a line that leaves the cell at the left edge.
proc glomatch::mlsa::line {y x0 x1} {
    paint metal3 [expr {max(0, min($x0, $x1) - 0.15)}] $y [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.20}]
}

# Run a gate line from a pad to its track
proc glomatch::mlsa::gate_line {net track x y} {
    variable gate_lines
    reach $x $y [level $net]
    line [dict get $gate_lines $net] $x [track $track]
    via2 [track $track] [level $net]
}

# Run a Metal3 stub from the left edge to a point
proc glomatch::mlsa::stub {net x} {
    variable stubs
    line [lindex [dict get $stubs $net] 0] 0 $x
}

# Run a Metal1 bus at a named level between two strip centres
proc glomatch::mlsa::bus {level x0 x1} {
    variable buses
    lassign [dict get $buses $level] y0 y1
    paint metal1 [expr {min($x0, $x1) - 0.08}] $y0 [expr {max($x0, $x1) + 0.08}] $y1
}

# Run a strip's Metal1 from its contacts to a y
proc glomatch::mlsa::extend {name index y} {
    set x [strip $name $index]
    set y0 [device $name y0]
    set y1 [device $name y1]
    paint metal1 [expr {$x - 0.08}] [expr {min($y, $y0 + 0.02)}] [expr {$x + 0.08}] [expr {max($y, $y1 - 0.02)}]
}

# Run strips' Metal1 to the far edge of a named bus
proc glomatch::mlsa::to_bus {name indices level} {
    variable buses
    lassign [dict get $buses $level] y0 y1
    set middle [expr {([device $name y0] + [device $name y1]) / 2}]
    foreach index $indices {
        extend $name $index [expr {$y0 > $middle ? $y1 : $y0}]
    }
}

# Run a gate pad's Metal1 to the far edge of a named bus
proc glomatch::mlsa::pad_to_bus {name level} {
    variable buses
    lassign [dict get $buses $level] y0 y1
    lassign [device $name pad] x0 p0 x1 p1
    paint metal1 $x0 [expr {min($y0, $p0)}] $x1 [expr {max($y1, $p1)}]
}

# Draw a tapped rail along the bottom or the top edge
# Keep the contacts 90 nm in from the edge, so that the neighbouring row keeps the contact space.
# Stop the tap and the rail short of the right edge, where the array's n-well and VDD rail begin.
proc glomatch::mlsa::rail {edge} {
    variable width
    variable height
    set y [expr {$edge eq "bottom" ? 0 : $height - 0.32}]
    paint psd 0 $y [expr {$width - 0.55}] [expr {$y + 0.32}]
    if {$edge eq "bottom"} {
        paint psc 0.15 0.09 [expr {$width - 0.70}] 0.25
        paint metal1 0 0 [expr {$width - 0.20}] 0.30
    } else {
        paint psc 0.15 [expr {$height - 0.25}] [expr {$width - 0.70}] [expr {$height - 0.09}]
        paint metal1 0 [expr {$height - 0.30}] [expr {$width - 0.20}] $height
    }
}

# Draw an n-well tap
proc glomatch::mlsa::tap {x0 y0 x1 y1} {
    paint nsd $x0 $y0 $x1 $y1
    paint nsc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    paint metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
}

# Left and right ends of RS in um
# RS ends 0.25 um short of the right edge, so that its head lies under the match line's pin.
proc glomatch::mlsa::resistor_ends {} {
    variable width
    variable resistor
    set x1 [expr {$width - 0.25}]
    return [list [expr {$x1 - [lindex $resistor 1] - 0.70}] $x1]
}

# Draw the sense resistor RS along the match line
# Paint it as the kit's rsil generator draws it with bar 0: a head of 0.35 um and one contact at each end.
proc glomatch::mlsa::draw_resistor {} {
    variable resistor
    variable match_line
    lassign [resistor_ends] x0 x1
    lassign $match_line ml0 ml1
    set centre [expr {($ml0 + $ml1) / 2}]
    set y0 [expr {$centre - [lindex $resistor 0] / 2}]
    set y1 [expr {$centre + [lindex $resistor 0] / 2}]
    paint npolyres [expr {$x0 + 0.35}] $y0 [expr {$x1 - 0.35}] $y1
    foreach {head0 head1} [list $x0 [expr {$x0 + 0.35}] [expr {$x1 - 0.35}] $x1] {
        paint poly $head0 $y0 $head1 $y1
    }
    foreach contact [list [expr {$x0 + 0.07}] [expr {$x1 - 0.23}]] {
        paint pc $contact [expr {$centre - 0.18}] [expr {$contact + 0.16}] [expr {$centre + 0.18}]
        paint metal1 [expr {$contact - 0.025}] [expr {$centre - 0.23}] [expr {$contact + 0.185}] [expr {$centre + 0.23}]
    }
}

# Place every device of the active-feedback amplifier
# Both kinds share the places, so the conventional cell draws a subset at the same spots.
proc glomatch::mlsa::place_devices {kind draw} {
    variable rows
    variable tracks
    variable placed
    set placed {}
    dict with rows {}
    set on [expr {$draw ? $kind : "none"}]

    # Place the resets and M2 at the left
    # R2 and M2 share their left edge, so that R2's MLS strip runs straight up through M2's first strip.
    transistor R2 0.45 $bottom -draw [drawn R2 $on]
    set shared [expr {[device R2 pad_x] - 0.15}]
    transistor R3 [expr {[device R2 x1] + 0.48}] $bottom -pad none -reach $shared -draw [drawn R3 $on]
    transistor M2 0.45 $reset -draw [drawn M2 $on]

    # Place the sense-supply rows under their gate tracks
    transistor M3 [expr {[track VBIAS] + 0.24}] $sense -pad left -draw [drawn M3 $on]
    transistor MP [expr {[track EN] - 0.24}] $sense -anchor right -draw [drawn MP $on]
    transistor IP [expr {[track EN] + 0.72}] $sense -pad left -draw [drawn IP $on]
    transistor MF [expr {[track VFB] + 0.24}] $feed -pad left -draw [drawn MF $on]

    # Place the logic at the bottom right, just clear of the sense-supply well
    transistor M1 [expr {[device IP x1] + 0.62}] $bottom -pad left -draw [drawn M1 $on]
    transistor IN [expr {[device M1 x1] + 0.48}] $bottom -pad left -draw [drawn IN $on]

    # Place the match-line supply row
    transistor MSB 1.15 $supply -draw [drawn MSB $on]
    set shared [expr {[device MSB pad_x] + 0.15}]
    transistor MSF [expr {[device MSB x1] + 0.48}] $supply -pad none -reach $shared -draw [drawn MSF $on]
    transistor SF [expr {[device MSF x1] + 0.30}] $supply -draw [drawn SF $on]

    # Place the hold devices and R1 against the top rail
    # Keep the MLSO riser on K1's pad clear of the EN track and of IP's MLSO riser, and R1's pad
    # clear of FB's climb, as SF changes.
    lassign [size K1] type finger
    set x [expr {max([device SF x1] + 0.93, [lindex [dict get $tracks EN] 1] + 0.55)}]
    set pickup [strip IP 1]
    if {abs($x - 0.24 - $pickup) < 0.41} {
        set x [expr {$pickup + 0.65}]
    }
    transistor K1 $x [expr {$top - $finger}] -bar bottom -pad left -draw [drawn K1 $on]
    transistor K2 [expr {[device K1 x1] + 0.30}] [expr {$top - $finger}] -bar bottom -draw [drawn K2 $on]
    lassign [size R1] type finger
    set x [expr {max([device K2 pad_x] + 0.72, [climb] + 0.63)}]
    transistor R1 $x [expr {$top - $finger}] -bar bottom -pad left -draw [drawn R1 $on]
}

# Centre of FB's climb to the upper half in um
# Climb over M1's first strip, right of the sense-supply well, so that MF keeps room to grow.
proc glomatch::mlsa::climb {} {
    return [expr {[device M1 x0] + 0.20}]
}

# Check that the resizable devices still fit their room
# Stop with the device's name before anything is drawn, since a device out of its room would
# break the rules against its neighbours or the rows above and below.
proc glomatch::mlsa::check_room {} {
    variable width
    variable height
    variable buses
    variable rows

    # Check M2 under the MLS bus and left of M3's gate pad
    lassign [device M2 pad] x0 y0 x1 y1
    if {$y1 + 0.18 > [lindex [dict get $buses sense_line] 0] + 1e-6} {
        glomatch::fail "M2 fingers of [format %.3g [lindex [size M2] 1]] um reach the MLS bus, use fingers of at most 1 um"
    }
    if {[device M2 pad_x] + 0.33 > [device M3 pad_x] - 0.15 + 1e-6} {
        glomatch::fail "M2 spans [format %.3f [device M2 x1]] um, which runs into the sense-supply well, use fewer or narrower fingers"
    }

    # Check IP's fingers under the FB bus
    # IP's MLSO pickup rises from the top of its box, and its via needs the Metal1 spacing below the bus.
    if {[device IP y1] + 0.36 > [lindex [dict get $buses feedback] 0] + 1e-6} {
        glomatch::fail "IP fingers of [format %.3g [lindex [size IP] 1]] um bring its MLSO pickup within the Metal1 spacing of the FB bus, use fingers of at most 0.39 um"
    }

    # Check the logic against the array's n-well at the right edge
    if {[device IN x1] + 0.55 > $width + 1e-6} {
        glomatch::fail "IP and the logic push IN to [format %.3f [device IN x1]] um, within 0.55 um of the array's n-well, use fewer IP fingers"
    }

    # Check MF's fingers and its room before the logic
    lassign [size MF] type finger length fingers
    if {$fingers % 2} {
        glomatch::fail "MF has $fingers fingers, which must be even, so that XF holds both ends"
    }
    if {$finger > 0.5 + 1e-6} {
        glomatch::fail "MF fingers of [format %.3g $finger] um are above the 0.5 um that the wells' spacing under RS allows"
    }
    if {[device MF x1] + 0.31 > [device M1 x0] - 0.31 + 1e-6} {
        glomatch::fail "MF spans [format %.3f [device MF x1]] um, which runs into the logic, use fewer fingers"
    }

    # Check the match-line supply row against the next row and the array
    foreach name {MSB MSF SF} {
        if {[device $name y1] + 0.31 + 1.80 > $height + [dict get $rows sense] - 0.33 + 1e-6} {
            glomatch::fail "$name fingers of [format %.3g [lindex [size $name] 1]] um put its well within 1.8 um of the next row's, use fingers of at most 1 um"
        }
    }
    if {[device R1 x1] + 0.55 > $width + 1e-6} {
        glomatch::fail "MSF and SF push R1 to [format %.3f [device R1 x1]] um, within 0.55 um of the array's n-well, use fewer fingers"
    }
}

# Check that no Metal2 riser comes within the spacing of a track
proc glomatch::mlsa::check_tracks {} {
    variable tracks
    variable risers
    foreach piece $risers {
        lassign $piece x0 y0 x1 y1
        dict for {net edges} $tracks {
            lassign $edges t0 t1
            if {$x1 + 0.21 > $t0 + 1e-6 && $x0 - 0.21 < $t1 - 1e-6} {
                return -code error "glomatch: a Metal2 riser at [format %.3f $x0] um runs into the $net track"
            }
        }
    }
}

# Draw the supplies: rails, wells and taps
proc glomatch::mlsa::draw_supplies {kind} {
    variable height
    variable buses
    variable rows

    # Draw the VSS rails
    rail bottom
    rail top

    # Draw the sense-supply well and its tap
    # Place the tap above M3's gate, under the VDDSA track, which leaves M2 its room on the left
    # and lets the logic sit close to IP.
    set sense [dict get $rows sense]
    set tap_x0 [expr {[track VDDSA] - 0.225}]
    set tap_x1 [expr {$tap_x0 + 0.45}]
    set tap_y0 [expr {[device M3 y1] + 0.30}]
    set tap_y1 [expr {$tap_y0 + 0.30}]
    set well_x1 [expr {max([device IP x1], [device MF x1]) + 0.31}]
    tap $tap_x0 $tap_y0 $tap_x1 $tap_y1
    paint nwell [expr {[device M3 x0] - 0.35}] [expr {$sense - 0.33}] $well_x1 [expr {[device MF y1] + 0.31}]

    # Join the sources and the tap to the VDDSA track
    lassign [dict get $buses sense_supply] bus_y0 bus_y1
    bus sense_supply [strip M3 0] [lindex [ends IP even] 1]
    to_bus M3 0 sense_supply
    to_bus MP 1 sense_supply
    to_bus IP [parity IP even] sense_supply
    via1 [track VDDSA] [expr {($bus_y0 + $bus_y1) / 2}] x
    via1 [track VDDSA] [expr {($tap_y0 + $tap_y1) / 2}]

    # Draw the match-line supply well and its tap
    set supply [dict get $rows supply]
    set last [expr {[drawn SF $kind] ? "SF" : "MSB"}]
    tap 0.45 $supply 0.85 [device MSB y1]
    paint nwell 0.21 [expr {$supply - 0.31}] [expr {[device $last x1] + 0.31}] [expr {[device MSB y1] + 0.31}]

    # Join the sources and the tap on the VDDML bus
    lassign [dict get $buses supply_low] bus_y0 bus_y1
    paint metal1 0.47 $bus_y0 0.83 [expr {$supply + 0.02}]
    to_bus MSB [parity MSB even] supply_low
    set last MSB
    if {[drawn MSF $kind]} {
        to_bus MSF [parity MSF even] supply_low
        set last MSF
    }
    bus supply_low 0.65 [lindex [ends $last even] 1]

    # Join the VSS sources to the rails
    foreach {name index} {R2 1 R3 0 M1 0 M1 2 IN 0 IN 2} {
        if {[drawn $name $kind]} {
            extend $name $index 0.25
        }
    }
    foreach {name index} {K2 1 R1 0} {
        extend $name $index [expr {$height - 0.25}]
    }

    # Drop the VSS track onto both rails
    # Keep the top via below the rail's middle, clear of the next row's bottom via.
    via1 [track VSS] 0.15
    via1 [track VSS] [expr {$height - 0.27}]
}

# Route the signals of one kind
proc glomatch::mlsa::draw_signals {kind} {
    variable width
    variable buses
    variable stubs
    variable match_line
    set active [expr {$kind eq "active"}]

    # Join the gate pads to their tracks
    # The pads of M3, MF and MP lie under their tracks; the others reach theirs on Metal3.
    via1 [track VBIAS] [device M3 via_y]
    via1 [track EN] [device MP via_y]
    gate_line RST RST [device R2 pad_x] [device R2 via_y]
    gate_line RST_UPPER RST [device R1 pad_x] [device R1 via_y]
    gate_line SWOFF SWOFF [device MSB pad_x] [device MSB via_y]
    gate_line EN_UPPER EN [device K2 pad_x] [device K2 via_y]
    if {$active} {
        via1 [track VFB] [device MF via_y]
        gate_line VRES VRES [device M2 pad_x] [device M2 via_y]
    }

    # Route MLS from RS and R2 to M2 and MF
    lassign [resistor_ends] rs_x0 rs_x1
    set head [expr {$rs_x0 + 0.15}]
    lassign [dict get $buses sense_line] line_y0 line_y1
    extend R2 0 $line_y1
    set right $head
    if {$active} {
        to_bus M2 [parity M2 even] sense_line
        to_bus MF [parity MF odd] sense_line
        set right [lindex [ends MF odd] 1]
    }
    bus sense_line [strip R2 0] $right
    paint metal1 [expr {$head - 0.08}] $line_y0 [expr {$head + 0.08}] [expr {[lindex $match_line 0] - 0.10}]

    # Route SP from M2 and R3 to the left stub and M1, or MLS to the left stub
    set sp_y [level SP]
    if {$active} {
        lassign [ends M2 odd] first last
        lassign [dict get $buses sense_point] point_y0 point_y1
        to_bus M2 [parity M2 odd] sense_point
        to_bus R3 1 sense_point
        bus sense_point $first [expr {max($last, [strip R3 1])}]
        stack [strip R3 1] $sp_y
        paint metal1 [expr {[strip R3 1] - 0.13}] $sp_y [expr {[strip R3 1] + 0.13}] $point_y1
        stub SP [device M1 pad_x]
    } else {
        stack [strip R2 0] $sp_y
        stub SP [strip R2 0]
    }
    stack [device M1 pad_x] $sp_y

    # Route XF from SF down to MF's last strip and along MF
    if {$active} {
        lassign [dict get $buses supply_low] low_y0 low_y1
        set link [lindex [ends MF even] 1]
        to_bus MF [parity MF even] feed_low
        bus feed_low {*}[ends MF even]
        extend MF end $low_y1
        to_bus SF [parity SF odd] supply_low
        lassign [ends SF odd] first last
        bus supply_low [expr {min($first, $link)}] [expr {max($last, $link)}]

        # Join MSF to SF through XS
        to_bus MSF [parity MSF odd] supply_high
        to_bus SF [parity SF even] supply_high
        bus supply_high [lindex [ends MSF odd] 0] [lindex [ends SF even] 1]
    }

    # Route FB through the sense-supply row to the logic, then up to SF and K1
    to_bus M3 1 feedback
    to_bus MP 0 feedback
    to_bus M1 1 feedback
    pad_to_bus IP feedback
    pad_to_bus IN feedback
    bus feedback [strip M3 1] [device IN pad_x]
    set climb [climb]
    lassign [dict get $buses feedback] climb_y0
    lassign [dict get $buses feedback_top] top_y0 top_y1
    paint metal1 [expr {$climb - 0.08}] $climb_y0 [expr {$climb + 0.08}] $top_y1
    to_bus K1 0 feedback_top
    set reach [expr {$active ? [lindex [device SF pad] 0] + 0.08 : [strip K1 0]}]
    bus feedback_top $reach $climb
    if {$active} {
        pad_to_bus SF feedback_top
    }

    # Route MLSO from IP, IN and K1 to the left stub
    # Lift IP's pickup above its box, clear of the VDDSA bus below.
    set mlso_y [level MLSO]
    set pickup [expr {[device IP y1] + 0.03}]
    extend IP 1 [expr {$pickup + 0.15}]
    riser [strip IP 1] $pickup $mlso_y
    riser [strip IN 1] [expr {([device IN y0] + [device IN y1]) / 2}] $mlso_y
    riser [device K1 pad_x] $mlso_y [device K1 via_y] low
    stub MLSO [strip IN 1]

    # Join K1 and K2 through K
    set k_y1 [expr {[device K1 y1] - 0.02}]
    paint metal1 [expr {[strip K1 1] - 0.08}] [expr {$k_y1 - 0.16}] [expr {[strip K2 0] + 0.08}] $k_y1

    # Route ML from R1 to the right edge, and in the conventional cell to M1
    lassign $match_line ml0 ml1
    extend R1 1 $ml0
    paint metal1 [expr {[strip R1 1] - 0.08}] $ml0 $width $ml1
    if {!$active} {
        set tail [expr {$rs_x1 - 0.15}]
        riser $tail $sp_y [expr {($ml0 + $ml1) / 2}] low
        line [lindex [dict get $stubs SP] 0] [device M1 pad_x] $tail
    }

    # Take VDDML and XB to their left stubs
    stack 0.65 [level VDDML]
    stub VDDML 0.65
    set xb_y [level XB]
    extend MSB 1 [expr {$xb_y + 0.15}]
    stack [strip MSB 1] $xb_y
    stub XB [strip MSB 1]
}

# Label the ports in the schematic's order
proc glomatch::mlsa::label_ports {kind} {
    variable width
    variable height
    variable tracks
    variable stubs
    variable buses
    variable match_line
    set label glomatch::tcam::label_um
    set index 0

    # Label ML at its pin on the right edge
    lassign $match_line ml0 ml1
    $label ML metal1 [expr {$width - 0.50}] $ml0 $width $ml1 [incr index]

    # Label the tracks, the left stubs and the inner ports
    set ports {MLSO EN RST SWOFF VDDML VDDSA VSS VBIAS}
    if {$kind eq "active"} {
        lappend ports VFB VRES XB SP MLS FB
    } else {
        lappend ports XB MLS FB
    }
    foreach net $ports {
        incr index
        set stub [expr {$net eq "MLS" && $kind eq "conventional" ? "SP" : $net}]
        if {[dict exists $stubs $stub]} {
            lassign [dict get $stubs $stub] y0 y1
            $label $net metal3 0 $y0 0.30 $y1 $index
        }
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] x0 x1
            $label $net metal2 $x0 [expr {$height / 2 - 0.25}] $x1 [expr {$height / 2 + 0.25}] $index
        } elseif {$net eq "MLS"} {
            lassign [dict get $buses sense_line] y0 y1
            $label MLS metal1 1.00 $y0 1.50 $y1 $index
        } elseif {$net eq "FB"} {
            lassign [dict get $buses feedback] y0 y1
            set x [expr {[strip MP 0] + 0.20}]
            $label FB metal1 $x $y0 [expr {$x + 0.30}] $y1 $index
        }
    }

    # Name the inner nets
    if {$kind eq "active"} {
        lassign [dict get $buses feed_low] y0 y1
        set x [strip MF 0]
        $label XF metal1 $x $y0 [expr {$x + 0.30}] $y1
        lassign [dict get $buses supply_high] y0 y1
        set x [strip MSF 1]
        $label XS metal1 $x $y0 [expr {$x + 0.30}] $y1
    }
    set y1 [expr {[device K1 y1] - 0.02}]
    $label K metal1 [strip K1 1] [expr {$y1 - 0.16}] [strip K2 0] $y1
}

# Draw one amplifier of either kind
proc glomatch::mlsa::draw {name kind dir} {
    variable width
    variable height
    variable tracks
    variable risers
    set path [file join $dir $name.mag]

    # Place the devices and check their room
    place_devices $kind 0
    check_room

    # Start the cell empty
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
    set risers {}

    # Draw the devices, the sense resistor and the supplies
    place_devices $kind 1
    draw_resistor
    draw_supplies $kind

    # Route the signals and check the risers against the tracks
    draw_signals $kind
    check_tracks

    # Run the column's tracks over the full height
    # MLOFF's track stays empty for the block, and so do VFB's and VRES's in the conventional cell.
    dict for {net edges} $tracks {
        if {$net eq "MLOFF" || ($kind eq "conventional" && $net in {VFB VRES})} {
            continue
        }
        lassign $edges x0 x1
        paint metal2 $x0 0 $x1 $height
    }

    # Label the ports and record the pitch
    label_ports $kind
    property glomatch_pitch "$width $height"

    # Save the cell
    return [glomatch::save_cell $path]
}

# Check the options and draw one kind
proc glomatch::mlsa::build {name kind arguments} {
    set dir [glomatch::cell_folder $name $arguments]
    return [draw $name $kind $dir]
}

# Draw the active-feedback match-line sense amplifier of one word
# Usage: glomatch::mlsa::active NAME -dir FOLDER
proc glomatch::mlsa::active {name args} {
    return [build $name active $args]
}

# Draw the conventional current-race match-line sense amplifier of one word
# Usage: glomatch::mlsa::conventional NAME -dir FOLDER
proc glomatch::mlsa::conventional {name args} {
    return [build $name conventional $args]
}
