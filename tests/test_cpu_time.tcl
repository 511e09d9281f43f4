#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts cpu_time.py]
set folder [file join [pwd] build tests cpu_time]
file delete -force $folder
file mkdir $folder

# HARNESS

set passed 0
set failed 0

proc check {name condition detail} {
    if {$condition} {
        incr ::passed
        puts "PASS $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc figures {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set result {}
    foreach name {ci_minutes ci_cpu_minutes} {
        if {![regexp "(?n)^$name = (\[0-9.\]+)\$" $text -> value]} {
            return ""
        }
        lappend result $value
    }
    return $result
}

# KNOWN ANSWER
# A grandchild that the command leaves behind burns 3 s of CPU and lives about 3 s, so the run must
# count 0.05 CPU minutes and at least as much wall (more on a loaded machine), though the command
# itself returns at once.
set busy {import time
start = time.process_time()
while time.process_time() - start < 3.0:
    pass}
set out [file join $folder detached.txt]
set status [catch {exec python3 $script $out sh -c "python3 -c '$busy' >/dev/null 2>&1 &"} message]
set values [expr {[file exists $out] ? [figures $out] : ""}]
check detached_runs [expr {$status == 0 && [llength $values] == 2}] "exit $status, figures {$values}: $message"
if {[llength $values] == 2} {
    lassign $values wall cpu
    check detached_cpu [expr {$cpu >= 0.04 && $cpu <= 0.07}] "ci_cpu_minutes $cpu, expected 0.05"
    check detached_wall [expr {$wall >= 0.045 && $wall <= 0.5}] "ci_minutes $wall, expected at least the 0.05 that the grandchild runs"
} else {
    check detached_cpu 0 "no figures"
    check detached_wall 0 "no figures"
}

# An idle command spends wall time and no CPU time.
set out [file join $folder idle.txt]
catch {exec python3 $script $out sleep 1.5}
set values [expr {[file exists $out] ? [figures $out] : ""}]
check idle_cpu [expr {[llength $values] == 2 && [lindex $values 1] < 0.01 && [lindex $values 0] >= 0.02}] "figures {$values}"

# FAILURES
set out [file join $folder failing.txt]
set status [catch {exec python3 $script $out sh -c "exit 3"}]
check failing_command_status [expr {$status != 0 && [lindex $::errorCode 2] == 3}] "errorCode $::errorCode"
check missing_command [catch {exec python3 $script [file join $folder missing.txt] nokit-tool-that-is-missing}] "no error"
check missing_arguments [catch {exec python3 $script} ] "no error"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
