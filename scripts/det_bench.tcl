#!/usr/bin/env tclsh
# usage: tclsh scripts/det_bench.tcl   (run by signoff, which sets SIGNOFF_*)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
spice::setup

# DECKS
# The search deck finds the retiming flop's own setup and hold need beside the offset, and the
# alternating deck the data-to-clock times of the detector's decisions. The margins need both.
set names {det_search det_alternating}
foreach name $names {
    spice::start $name $name.sp [dict create CORNER $::env(SIGNOFF_CORNER)]
}
set failures {}
set logs [dict create]
foreach name $names {
    if {[catch {spice::finish $name} result]} {
        lappend failures $result
    } else {
        dict set logs $name $result
    }
}
dict for {name result} $logs {
    lassign $result text seconds cpu
    puts "DECK $name"
    puts $text
    puts [measure::figure ${name}_run_s $seconds]
    puts [measure::figure ${name}_cpu_s $cpu]
}
if {[llength $failures]} {
    puts stderr [join $failures \n]
    exit 1
}

# MARGINS
# Each case's data-to-clock time less the flop's need at this corner. The decision at 0.1 ps from
# the flip point is the slowest, so it bounds the setup side at 800 MHz.
set search [lindex [dict get $logs det_search] 0]
set alternating [lindex [dict get $logs det_alternating] 0]
set setup_need [spice::value $search flop_setup_need_ps]
set hold_need [spice::value $search flop_hold_need_ps]
set setup_worst [expr {[spice::value $search setup_time_near_ps] - $setup_need}]
puts [measure::figure early_setup_near_ps $setup_worst]
set hold_worst Inf
foreach frequency {800 533} {
    foreach case {fb1 ref1 fb5 ref5} {
        set setup [expr {[spice::value $alternating setup_time_${case}_${frequency}_ps] - $setup_need}]
        set hold [expr {[spice::value $alternating hold_time_${case}_${frequency}_ps] - $hold_need}]
        puts [measure::figure early_setup_${case}_${frequency}_ps $setup]
        puts [measure::figure early_hold_${case}_${frequency}_ps $hold]
        set setup_worst [expr {min($setup_worst, $setup)}]
        set hold_worst [expr {min($hold_worst, $hold)}]
    }
}
# A wrong retimed decision in any case fails both rows.
if {[spice::value $alternating early_wrong_decisions] != 0 || [spice::value $alternating det_wrong_decisions] != 0} {
    set setup_worst -9999
    set hold_worst -9999
}
puts [measure::figure early_setup_ps $setup_worst]
puts [measure::figure early_hold_ps $hold_worst]
