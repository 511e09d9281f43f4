#!/usr/bin/env tclsh
# usage: tclsh scripts/decks.tcl TEMPLATE...   (run by signoff, which sets SIGNOFF_*)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]

if {$argc == 0} {
    puts stderr "usage: decks.tcl TEMPLATE..."
    exit 2
}
spice::setup

# The decks of one bench are independent circuits, so they run side by side and their logs are
# printed whole, in the order given, once every deck has finished.
set names {}
foreach template $argv {
    set name [file rootname [file tail $template]]
    spice::start $name $template [dict create CORNER $::env(SIGNOFF_CORNER)]
    lappend names $name
}
set failures {}
set logs {}
foreach name $names {
    if {[catch {spice::finish $name} result]} {
        lappend failures $result
    } else {
        lappend logs $name {*}$result
    }
}
foreach {name text seconds cpu} $logs {
    puts "DECK $name"
    puts $text
    puts [measure::figure ${name}_run_s $seconds]
    puts [measure::figure ${name}_cpu_s $cpu]
}
if {[llength $failures]} {
    puts stderr [join $failures \n]
    exit 1
}
