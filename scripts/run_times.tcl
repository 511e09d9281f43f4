#!/usr/bin/env tclsh
# Prints the wall time of each bench run of the last signoff run, from its run folders: the time from
# the run's command file to the last write of its log. Usage: tclsh scripts/run_times.tcl [folder]
package require Tcl 8.6

set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/dll/spec"}]
if {![file isdirectory $folder]} {
    puts stderr "run_times: no run folder $folder"
    exit 1
}

set rows {}
foreach bench [lsort [glob -nocomplain -type d -directory $folder *]] {
    set samples {}
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set log ""
        foreach name {command.log run.log} {
            if {[file exists [file join $run $name]] && [file exists [file join $run $name.cmd]]} {
                set log [file join $run $name]
                break
            }
        }
        if {$log eq ""} {
            puts stderr "run_times: $run has no log with its command file"
            exit 1
        }
        set seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
        set corner [file tail $run]
        if {[regexp {^(.*)_sample_\d+$} $corner -> base]} {
            lappend samples $seconds
        } else {
            lappend rows [list [file tail $bench] $corner $seconds]
        }
    }
    if {[llength $samples]} {
        lappend rows [list [file tail $bench] "[llength $samples] samples (longest)" \
            [tcl::mathfunc::max {*}$samples]]
    }
}
if {[llength $rows] == 0} {
    puts stderr "run_times: no bench runs under $folder"
    exit 1
}
puts [format "%-10s %-22s %8s" bench run seconds]
foreach row $rows {
    lassign $row bench corner seconds
    puts [format "%-10s %-22s %8d" $bench $corner $seconds]
}
