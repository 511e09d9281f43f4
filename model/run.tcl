#!/usr/bin/env tclsh
# usage: tclsh run.tcl ?-corner tt|ss_hot|ff_cold? ?-preset PS? ?-tck SECONDS?
#                      ?-cycles N? ?-cold 0|1? ?-dir DIR?

set here [file dirname [file normalize [info script]]]

set corner tt
set preset 300
set tck 1.25n
set cycles 40
set cold 0
set dir [pwd]
foreach {key value} $argv {
    switch -- $key {
        -corner { set corner $value }
        -preset { set preset $value }
        -tck    { set tck $value }
        -cycles { set cycles $value }
        -cold   { set cold $value }
        -dir    { set dir $value }
        default {
            puts stderr "unknown option '$key'"
            exit 2
        }
    }
}

set params [file join $here params_$corner.inc]
if {![file exists $params]} {
    puts stderr "no parameter file for corner '$corner'"
    exit 2
}
if {![string is double -strict $preset]} {
    puts stderr "preset must be a number of ps, got '$preset'"
    exit 2
}
if {![string is integer -strict $cycles] || $cycles < 8} {
    puts stderr "cycles must be an integer of at least 8, got '$cycles'"
    exit 2
}
if {$cold ni {0 1}} {
    puts stderr "cold must be 0 or 1, got '$cold'"
    exit 2
}

# SPICE NUMBERS
proc spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]} {
        error "not a SPICE number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# UNIT LSB FROM THE CORNER
set values [dict create]
set file [open $params]
foreach line [split [read $file] \n] {
    if {[regexp {^\.param\s+(\w+)\s*=\s*([^\s$]+)} $line -> name value]} {
        dict set values $name $value
    }
}
close $file
set unit_lsb [expr {round([spice_value [dict get $values t_u]] / [spice_value [dict get $values t_lsb]])}]

# DECK
file mkdir $dir
# A cold start resets the logic into POWERUP instead of a preset ACQUIRE.
exec tclsh [file join $here compile.tcl] $dir $unit_lsb [expr {!$cold}]

proc substitute {deck pattern line} {
    if {[regsub -line $pattern $deck $line deck] != 1} {
        puts stderr "loop.cir has no single line matching '$pattern'"
        exit 1
    }
    return $deck
}

set file [open [file join $here loop.cir]]
set deck [read $file]
close $file
set deck [substitute $deck {^\.include params_tt\.inc$} ".include $params"]
set deck [substitute $deck {^\.param tck\s*=.*$} ".param tck       = $tck"]
set deck [substitute $deck {^\.param preset_ps\s*=.*$} ".param preset_ps = $preset"]
set deck [substitute $deck {^\.param ncyc\s*=.*$} ".param ncyc      = $cycles"]
set file [open [file join $dir loop.cir] w]
puts -nonewline $file $deck
close $file

# RUN
cd $dir
set start [clock milliseconds]
if {[catch {exec ngspice -b loop.cir 2>@1} log]} {
    set file [open loop.log w]
    puts $file $log
    close $file
    puts stderr "ngspice failed, see [file join $dir loop.log]"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set file [open loop.log w]
puts $file $log
close $file

set found 0
foreach line [split $log \n] {
    if {[regexp {^model_\w+ = } $line]} {
        puts $line
        incr found
    }
}
if {$found == 0} {
    puts stderr "no model figures in [file join $dir loop.log]"
    exit 1
}
puts "model_unit_lsb = $unit_lsb"
puts [format "model_run_s = %.1f" $seconds]
