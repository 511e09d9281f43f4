#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and adds up their "N passed, N failed" lines.
set here [file dirname [file normalize [info script]]]

# KNOWN MISSES
# A failing case listed here is reported and counted, and does not fail the run.
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set passed 0
set failed 0
set unlisted 0
foreach test [lsort [glob -directory $here test_*.tcl]] {
    set name [file rootname [file tail $test]]
    if {[catch {exec tclsh $test 2>@1} output]} {
        # A non-zero exit still prints its cases.
    }
    puts $output
    if {![regexp {(?n)^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL $name: no summary line (crash or time-out)"
        incr failed
        incr unlisted
        continue
    }
    incr passed $good
    incr failed $bad
    foreach line [split $output \n] {
        if {[regexp {^FAIL (\S+?):?(\s|$)} $line -> case]} {
            if {[dict exists $misses $case]} {
                puts "listed miss $case: [dict get $misses $case]"
            } else {
                incr unlisted
            }
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
