#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]

# HARNESS

set passed 0
set failed 0

proc expect {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        incr ::failed
        puts "FAIL $name: raised: $result"
    } elseif {$result ne $expected} {
        incr ::failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    } else {
        incr ::passed
        puts "PASS $name"
    }
}

proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        incr ::failed
        puts "FAIL $name: no error, returned {$result}"
    } elseif {![string match $pattern $result]} {
        incr ::failed
        puts "FAIL $name: wrong error: $result"
    } else {
        incr ::passed
        puts "PASS $name"
    }
}

# TEMPLATES

set text ".param tck=@TCK@ count=@COUNT@\nx1 a b @COUNT@ cell\n"
expect fill_known {spice::fill $text {TCK 1.25e-09 COUNT 4}} ".param tck=1.25e-09 count=4\nx1 a b 4 cell\n"
expect fill_email_left_alone {spice::fill "* mail a@b.c\n@TCK@" {TCK 1n}} "* mail a@b.c\n1n"
expect_error fill_unfilled {spice::fill $text {TCK 1n}} "*@COUNT@ is not filled"
expect_error fill_unknown_field {spice::fill $text {TCK 1n COUNT 4 PRESET 300}} "*has no @PRESET@"
expect_error fill_bad_name {spice::fill $text {tck 1n}} "*bad field name*"

# Every template in benches/ that the script fills, with the fields it gives.
set spice::root [file normalize [file join $here ..]]
foreach {template fields} {
    blocks_vreg.sp {HEADER h NETLIST n CORNER tt}
    blocks_hold.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 VREG 1.64}
    blocks_forward.sp {HEADER h NETLIST n ROOT r CORNER tt VREG 1.64}
    blocks_open_loop.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 COUNT 4 NAME path4 VREG 1.64}
    blocks_fine.sp {HEADER h NETLIST n CORNER tt TCK 1.25e-09}
    loop.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 PREROLL 5 CYCLES 40 COUNT 3 VREG 1.69
        NAME dither LOGIC dither_ctrl.vvp}
} {
    expect template_$template {
        set deck [spice::fill [spice::template $template] $fields]
        list [string match "*@*@*" $deck] [regexp {^[A-Z][a-z]+: } $deck] [lindex [split [string trim $deck] \n] end]
    } {0 1 .end}
}
expect_error template_missing {spice::template nokit.sp} "*cannot read the template*"

# LOG VALUES

set log "unit = 3\nTransient timepoints = 91234\nbad = nan\n"
expect value_known {spice::value $log unit} 3.0
expect value_spaced_name {spice::value $log "Transient timepoints"} 91234.0
expect_error value_absent {spice::value $log fired} "*no figure fired*"
expect_error value_garbled {spice::value $log bad} "*\"nan\" is not a finite number"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
