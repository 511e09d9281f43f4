#!/usr/bin/env tclsh
# usage: tclsh compile.tcl OUTDIR ?UNIT_LSB? ?START_ACQUIRE?

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh compile.tcl OUTDIR ?UNIT_LSB? ?START_ACQUIRE?"
    exit 2
}
lassign [concat $argv {{} {}}] outdir unit_lsb start
if {$unit_lsb eq ""} { set unit_lsb 10 }
if {$start eq ""} { set start 1 }
if {![string is integer -strict $unit_lsb] || $unit_lsb < 1 || $unit_lsb > 31} {
    puts stderr "UNIT_LSB must be an integer from 1 to 31, got '$unit_lsb'"
    exit 2
}
if {$start ni {0 1}} {
    puts stderr "START_ACQUIRE must be 0 or 1, got '$start'"
    exit 2
}

file mkdir $outdir
exec iverilog -g2012 \
    -P dll_ctrl.START_ACQUIRE=$start -P dll_ctrl.UNIT_LSB=$unit_lsb \
    -o [file join $outdir dll_ctrl.vvp] [file join $root rtl dll_ctrl.sv]
