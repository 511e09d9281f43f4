#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stage.tcl]
set folder [file join [pwd] build tests stage]
file delete -force $folder
file mkdir $folder
set stage::poll 100

source [file join $here harness.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# KEY
# A known answer: the SHA-256 of "abc".
expect key_known_answer {stage::key abc} ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

# A project of two folders, a header and two netlists that differ only in the bench named on line 1.
set root [file join $folder project]
write [file join $root scripts a.tcl] "puts a\n"
write [file join $root benches b.sp] "* b\n"
write [file join $root header.spice] ".lib tt\n"
write [file join $root blocks.spice] "* The cells of bench blocks\n.subckt x a\n.ends\n"
write [file join $root loop.spice] "* The cells of bench loop\n.subckt x a\n.ends\n"
write [file join $root other.spice] "* The cells of bench loop\n.subckt x a b\n.ends\n"
proc project_key {netlist {settings {SIGNOFF_CORNER tt}} {header header.spice}} {
    global root
    return [stage::key [stage::inputs $root [file join $root $header] [file join $root $netlist] \
        {scripts/* benches/b*} $settings]]
}
set base [project_key blocks.spice]
expect key_bench_name_left_out {expr {[project_key loop.spice] eq $base}} 1
expect key_follows_cells {expr {[project_key other.spice] eq $base}} 0
expect key_follows_setting {expr {[project_key blocks.spice {SIGNOFF_CORNER ss_hot}] eq $base}} 0
expect key_follows_header {expr {[project_key blocks.spice {SIGNOFF_CORNER tt} blocks.spice] eq $base}} 0
write [file join $root scripts a.tcl] "puts b\n"
expect key_follows_script {expr {[project_key blocks.spice] eq $base}} 0
write [file join $root scripts a.tcl] "puts a\n"
expect key_same_again {expr {[project_key blocks.spice] eq $base}} 1
write [file join $root benches other.sp] "* c\n"
expect key_leaves_out_unmatched {expr {[project_key blocks.spice] eq $base}} 1
expect_error key_missing_netlist {project_key none.spice} "*cannot read*none.spice*"

set ::env(SIGNOFF_CORNER) tt
set ::env(SIGNOFF_DIR) /somewhere
expect settings_leave_out_paths {
    set settings [stage::settings {LEMUR_UNSET_SETTING}]
    list [dict exists $settings SIGNOFF_DIR] [dict get $settings SIGNOFF_CORNER] [dict get $settings LEMUR_UNSET_SETTING]
} {0 tt {}}

# SHARE
set runs 0
set shared [file join $folder shared]
expect share_runs_first {stage::share [file join $shared one] {incr runs; list value $runs}} {ran {value 1}}
expect share_reads_second {stage::share [file join $shared one] {incr runs; list value $runs}} {read {value 1}}
expect share_ran_once {set runs} 1

expect_error share_error_passed_on {stage::share [file join $shared two] {error "deck crashed"}} "deck crashed"
# A failure left before this call began is run again.
file mtime [file join $shared two failed] [expr {[clock seconds] - 5}]
expect share_old_failure_run_again {stage::share [file join $shared two] {list fixed}} {ran fixed}

# A failure written while this call waits on a live owner fails it.
set dir [file join $shared three]
file mkdir $dir
exec sh -c "sleep 1; printf 'deck crashed' > '$dir/failed'" &
write [file join $dir owner] [pid]
expect_error share_failure_while_waiting {stage::share $dir {list never}} "*failed in the run that ran it: deck crashed"

# A result written by a live owner is read once it lands.
set dir [file join $shared four]
file mkdir $dir
set writer [exec sh -c "sleep 1; printf 'value 7' > '$dir/result.part'; mv '$dir/result.part' '$dir/result'" &]
write [file join $dir owner] $writer
expect share_waits_for_owner {stage::share $dir {list never}} {read {value 7}}

# An owner that ended without a result is taken over.
set dir [file join $shared five]
set gone [exec sh -c "exit 0" &]
after 300
write [file join $dir owner] $gone
expect share_dead_owner_taken_over {stage::share $dir {list taken}} {ran taken}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
