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
    blocks_hold.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 STEPS 200 VREG 1.64}
    blocks_forward.sp {HEADER h NETLIST n ROOT r CORNER tt VREG 1.64}
    blocks_open_loop.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 STEPS 200 VREG 1.64
        COUNT 4 NAME path4 OPEN 9e-09 STOP 1.22e-08}
    blocks_fine.sp {HEADER h NETLIST n CORNER tt TCK 1.25e-09}
    det_search.sp {HEADER h NETLIST n ROOT r CORNER tt}
    det_alternating.sp {HEADER h NETLIST n ROOT r CORNER tt}
    fine_static.sp {HEADER h NETLIST n ROOT r CORNER tt}
    fine_steps.sp {HEADER h NETLIST n ROOT r CORNER tt}
    line.sp {HEADER h NETLIST n ROOT r CORNER tt}
    linebuf.sp {HEADER h NETLIST n ROOT r CORNER tt}
    standby.sp {HEADER h NETLIST n ROOT r CORNER tt}
    fit_fine.sp {HEADER h NETLIST n CORNER tt TCK 1.25e-09 CODES {vc0 c0 0 0} STOP 8.3325e-08}
    fit_det.sp {HEADER h NETLIST n CORNER tt TCK 1.25e-09 DETECTORS {xdet a b c vpwr 0 det} COLUMNS v(c)
        STOP 3.95e-09}
    loop.sp {HEADER h NETLIST n ROOT r CORNER tt TCK 1.25e-09 PREROLL 5 CYCLES 40 COUNT 3 VREG 1.69
        NAME dither LOGIC dither_ctrl.vvp}
} {
    expect template_$template {
        set deck [spice::fill [spice::template $template] $fields]
        list [string match "*@*@*" $deck] [regexp {^[A-Z][a-z ]+: } $deck] [lindex [split [string trim $deck] \n] end]
    } {0 1 .end}
}
expect_error template_missing {spice::template nokit.sp} "*cannot read the template*"

# LOG VALUES

set log "unit = 3\nTransient timepoints = 91234\nbad = nan\n"
expect value_known {spice::value $log unit} 3.0
expect value_spaced_name {spice::value $log "Transient timepoints"} 91234.0
expect_error value_absent {spice::value $log fired} "*no figure fired*"
expect_error value_garbled {spice::value $log bad} "*\"nan\" is not a finite number"

# LOG CHECKS
# A finished deck is read from its status and log files, as spice::start leaves them.
set spice::folder [file join [pwd] build tests spice_logs]
file delete -force $spice::folder
file mkdir $spice::folder
proc finished {name status text} {
    foreach {extension content} [list status $status log $text times "0m0.000s 0m0.000s\n0m1.500s 0m0.100s\n"] {
        set handle [open [file join $spice::folder $name.$extension] w]
        puts -nonewline $handle $content
        close $handle
    }
    dict set spice::started $name [clock milliseconds]
    return [lindex [spice::finish $name] 0]
}
expect finish_clean {finished clean 0 "duty_pct = 4.8e+01\nngspice-45 done\n"} "duty_pct = 4.8e+01\nngspice-45 done\n"
expect finish_figure_named_error {finished figure 0 "Error = 0\n"} "Error = 0\n"
expect_error finish_status {finished status 1 "duty_pct = 48\n"} "*exited with 1*"
expect finish_cpu {lindex [spice::finish clean] 2} 1.6
foreach {case line} {
    error_line "Error: no such vector early9"
    aborted "tran simulation(s) aborted"
    interrupted "run simulation interrupted due to error!"
    timestep "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
    command "foo_command: no such command available in ngspice"
    ignored "Warning: vx is not a valid v line, ignored"
    parameter "Undefined parameter \[skew\]"
    missing_file "Unable to open input file det_channels.inc"
    ports "Too few parameters for subcircuit type \"det\" (instance: xdet)"
    measure "meas tran early_time when v(early2)=0.9 cross=1 failed!"
    dot_measure ".meas tran r1 when v(dllclkt)=0.9 rise=1 failed!"
} {
    expect_error finish_$case {finished $case 0 "x = 1\n$line\nngspice-45 done\n"} "spice: $case:*"
}

# SLOTS
set spice::slot_folder [file join [pwd] build tests spice_slots]
file delete -force $spice::slot_folder
set env(LEMUR_NGSPICE_SLOTS) 2
expect slots_from_environment {spice::Slots} 2
set first [spice::Acquire]
set second [spice::Acquire]
expect slots_distinct {list [file tail $first] [file tail $second]} {slot0 slot1}
expect slot_holds_id {string trim [exec cat $first]} [pid]

# slot0 now looks left behind by a killed bench: an id that has ended and an old file. A third
# take must free it and get it.
set handle [open $first w]
puts $handle 2147483
close $handle
file mtime $first [expr {[clock seconds] - 60}]
expect slot_reclaimed {file tail [spice::Acquire]} slot0

# A slot whose holder lives is never freed, however old.
file mtime $second [expr {[clock seconds] - 60}]
spice::Reclaim $second
expect slot_kept {file exists $second} 1

# QUEUE
# Tickets sort by priority and then by arrival. Process 1 always lives; a ticket of an ended process
# is dropped.
set queue [file join $spice::slot_folder queue]
file delete -force {*}[glob -nocomplain -directory $spice::slot_folder slot*]
foreach name [list 2.000000000000300.1 0.000000000000900.1 1.000000000000100.1 2.000000000000200.2147483] {
    close [open [file join $queue $name] w]
}
expect queue_order {spice::Queue} {0.000000000000900.1 1.000000000000100.1 2.000000000000300.1}
expect queue_dead_dropped {file exists [file join $queue 2.000000000000200.2147483]} 0

# An earlier ticket of the same priority holds back a later one while only one slot is free, and a
# deck of a better priority gets it at once.
file delete -force {*}[glob -nocomplain -directory $queue *]
close [open [file join $queue 1.000000000000100.1] w]
set env(LEMUR_NGSPICE_SLOTS) 1
set taker [file join [pwd] build tests spice_taker.tcl]
set handle [open $taker w]
puts $handle [list source [file join $here .. scripts measure.tcl]]
puts $handle [list source [file join $here .. scripts spice.tcl]]
puts $handle [list set spice::slot_folder $spice::slot_folder]
puts $handle {set spice::priority [lindex $argv 0]; puts [file tail [spice::Acquire]]}
close $handle
expect queue_holds_back {catch {exec timeout 3 tclsh $taker 1}} 1
expect queue_best_first {exec timeout 3 tclsh $taker 0} slot0
file delete -force {*}[glob -nocomplain -directory $queue *] [file join $spice::slot_folder slot0]
expect queue_alone {exec timeout 3 tclsh $taker 2} slot0

unset env(LEMUR_NGSPICE_SLOTS)
set cores [spice::Slots]
set env(OMP_NUM_THREADS) 1
expect slots_ignore_omp {spice::Slots} $cores
unset env(OMP_NUM_THREADS)
set env(LEMUR_NGSPICE_SLOTS) 0
expect_error slots_zero {spice::Slots} "*at least 1*"
set env(LEMUR_NGSPICE_SLOTS) eight
expect_error slots_garbled {spice::Slots} "*whole number*"
unset env(LEMUR_NGSPICE_SLOTS)
file delete -force $spice::slot_folder
# CPU TIME

expect cpu_dash {spice::cpu_seconds "0m0.004000s 0m0.000000s\n1m2.500000s 0m0.250000s\n"} 62.75
expect cpu_bash {spice::cpu_seconds "0m0.003s 0m0.000s\n0m12.340s 0m0.560s"} 12.9
# The shell's own time on the first line is not the deck's.
expect cpu_children_only {spice::cpu_seconds "5m0.000s 0m0.000s\n0m1.000s 0m0.000s"} 1.0
expect_error cpu_one_line {spice::cpu_seconds "0m1.000s 0m0.000s"} "*cannot read the CPU time*"
expect_error cpu_garbled {spice::cpu_seconds "0m0.003s 0m0.000s\n0m1,5s 0m0.000s"} "*cannot read the CPU time*"
expect_error cpu_empty {spice::cpu_seconds ""} "*cannot read the CPU time*"
expect_error cpu_no_file {spice::read_cpu [file join $here cases absent.times]} "*cannot read*absent.times"

# TABLE UP TO A TIME

set table [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(a) {0 1 2 3 4}]
expect until_inside {spice::until $table 2.5e-9} {time {0 1e-9 2e-9} v(a) {0 1 2}}
# A row written at the end itself is kept when the end comes out a hair below it.
expect until_row_at_end {dict get [spice::until [dict create time {0 4e-9 9e-9 9.01e-9} x {0 0 1 2}] [expr {9e-9 * (1 - 1e-12)}]] x} {0 0 1}
expect until_past_end {spice::until $table 1} $table
expect_error until_before_start {spice::until $table 0.5e-9} "*fewer than two rows*"
expect_error until_no_time {spice::until [dict create v(a) {0 1}] 1e-9} "*no column \"time\"*"
expect_error until_garbled_end {spice::until $table 2n} "*not a finite number*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
