# glomatch test runner

# Run every suite and total the results
# Suites in tests/ run in tclsh, suites in tests/magic/ inside Magic with the kit's start-up file.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Find a tool or stop
proc require_tool {name} {
    if {[auto_execok $name] eq ""} {
        puts "test runner: $name is not installed"
        exit 1
    }
}
require_tool tclsh
require_tool magic
require_tool ngspice
if {![file exists $magicrc]} {
    puts "test runner: the kit's Magic start-up file $magicrc is missing"
    exit 1
}

# Collect suites
set suites {}
foreach path [lsort [glob -nocomplain tests/*.test]] {
    lappend suites [list tclsh $path]
}
foreach path [lsort [glob -nocomplain tests/magic/*.test]] {
    lappend suites [list magic $path]
}
if {[llength $suites] == 0} {
    puts "test runner: no suite found"
    exit 1
}

# Run one suite and read its summary line
set passed 0
set failed 0
set broken {}
foreach suite $suites {
    lassign $suite shell path
    puts "== $path ($shell)"
    flush stdout
    if {$shell eq "tclsh"} {
        set command [list [info nameofexecutable] $path]
    } else {
        set ::env(GLOMATCH_SUITE) $path
        set command [list magic -dnull -noconsole -rcfile $magicrc tests/magic/run_suite.tcl]
    }
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^\s*(==== |----|\+\+\+\+ |Test file error)} $line] || [regexp {Total\s+\d+} $line]} {
            puts $line
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    if {$summary eq ""} {
        puts "test runner: $path gave no summary line, counted as one failure"
        puts $output
        incr failed
        lappend broken $path
        continue
    }

    # Count skipped cases and a bad exit as failures
    lassign $summary total pass skip fail
    if {$status} {
        puts "test runner: $path exited with an error, counted as one failure"
        incr fail
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$fail + $skip > 0} {
        lappend broken $path
    }
}

# Report the totals
if {[llength $broken]} {
    puts "suites with failures: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
