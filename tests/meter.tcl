# Shared meter test helpers

# Each suite that sources this file sets meter::rundir, its run folder, and, where it cuts or
# reads a control file, meter::control.
namespace eval meter {}

# Read a whole file
proc meter::slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Take a deck's control block verbatim
proc meter::extract_control {path} {
    if {![file isfile $path]} {
        error "bench not found: $path"
    }
    set block {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {!$inside && [regexp -nocase {^\s*\.control\s*$} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
                return [join $block \n]
            }
        }
    }
    if {$inside} {
        error "unterminated .control block in $path"
    }
    error "no .control block in $path"
}

# Write a file into the run folder
proc meter::write_deck {name text {extension .sp}} {
    variable rundir
    set path [file join $rundir $name$extension]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# Write a copy of the control file cut before a line and return its path
# Copy the whole file with its heading, since ngspice misreads an included file that opens with .control.
proc meter::cut_control {name before} {
    variable control
    extract_control $control
    set text [slurp $control]
    set cut [string first $before $text]
    if {$cut < 0} {
        error "no '$before' in the control file to cut at"
    }
    return [write_deck $name "[string range $text 0 [expr {$cut - 1}]]\n.endc" .control]
}

# Run ngspice in the run folder and keep its log
# Return the exit status and the output, so that failing runs can be inspected.
proc meter::attempt {deck {program ngspice}} {
    variable rundir
    if {[auto_execok $program] eq ""} {
        error "$program not found on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $rundir
    try {
        set status [catch {exec $program -b $deck 2>@1} out]
    } finally {
        cd $here
    }
    set fh [open [file rootname $deck].log w]
    puts $fh $out
    close $fh
    return [list $status $out]
}

# Run ngspice and demand a clean run
proc meter::run_ngspice {deck {program ngspice}} {
    lassign [attempt $deck $program] status out
    set log [file rootname $deck].log
    if {$status} {
        error "$program failed on $deck (see $log)"
    }
    if {[regexp -line {^\s*Error\M.*$} $out line]} {
        error "$program reported an error on $deck: $line"
    }
    return $out
}

# Read one printed figure
# Match a decimal pattern, since Tcl takes nan, inf and hex as doubles.
proc meter::figure {out name} {
    set re "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$"
    if {![regexp -line -- $re $out -> value]} {
        error "no '$name =' line in ngspice output"
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] ||
            abs(double($value)) > 1.7976931348623157e308} {
        error "'$name =' is not a number: $value"
    }
    return $value
}
