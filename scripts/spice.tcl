package require Tcl 8.6
package provide spice 1.0

namespace eval spice {
    variable folder [pwd]
    variable header ""
    variable netlist ""
    variable root [pwd]
    # Decks one bench runs at once. A deck with both lines takes about 1.4 GB, and signoff runs
    # several benches side by side, so more than this fills the machine's memory.
    variable parallel 4
    variable cpu [dict create]  ;# CPU seconds of each finished deck
    variable finished [dict create]  ;# what finish returned for each deck
}

proc spice::setup {} {
    variable folder
    variable header
    variable netlist
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "spice: $name is not set; run this bench through signoff (make bench, make loop)"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [pwd]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "spice: cannot read $file"
        }
    }
}

# DECKS

# A mark left unfilled or a field that the template lacks is an error, so a renamed mark never reaches
# ngspice.
proc spice::fill {text fields} {
    set map {}
    dict for {field value} $fields {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $field]} {
            error "spice: bad field name \"$field\""
        }
        if {[string first @$field@ $text] < 0} {
            error "spice: the template has no @$field@"
        }
        lappend map @$field@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text left]} {
        error "spice: $left is not filled"
    }
    return $text
}

proc spice::template {name} {
    variable root
    set path [file join $root benches $name]
    if {[catch {open $path r} handle]} {
        error "spice: cannot read the template $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Writes NAME.sp from a template in benches/ and starts ngspice on it in the background. HEADER,
# NETLIST and ROOT are filled wherever the template uses them.
proc spice::start {name template fields} {
    variable folder
    variable header
    variable netlist
    variable root
    variable started
    variable parallel
    variable finished
    set fields [dict merge [dict create HEADER $header NETLIST $netlist ROOT $root] $fields]
    set text [template $template]
    foreach field {HEADER NETLIST ROOT} {
        if {[string first @$field@ $text] < 0} {
            dict unset fields $field
        }
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [fill $text $fields]
    close $handle

    while {[Running] >= $parallel} {
        after 250
    }
    set done [file join $folder $name.status]
    set times [file join $folder $name.times]
    file delete -force $done $times
    dict unset finished $name
    set log [file join $folder $name.log]
    exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1; status=\$?; times > '$times'; echo \$status > '$done'" &
    dict set started $name [clock milliseconds]
}

proc spice::Running {} {
    variable folder
    variable started
    if {![info exists started]} {
        return 0
    }
    set count 0
    foreach name [dict keys $started] {
        set done [file join $folder $name.status]
        if {![file exists $done] || [file size $done] == 0} {
            incr count
        }
    }
    return $count
}

# CPU SECONDS
# The second line of the shell's times holds the user and system time of its children, here the one
# ngspice run, as "0m12.340000s 0m0.560000s" (dash) or "0m12.340s 0m0.560s" (bash).
proc spice::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2
            || ![regexp {^\s*(\d+)m(\d+(?:\.\d*)?)s\s+(\d+)m(\d+(?:\.\d*)?)s\s*$} [lindex $lines 1] -> \
                user_minutes user system_minutes system]} {
        error "spice: cannot read the CPU time from \"[string range $text 0 80]\""
    }
    return [expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}]
}

proc spice::read_cpu {path} {
    if {[catch {open $path r} handle]} {
        error "spice: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return [cpu_seconds $text]
}

# Waits for a started deck and returns {log-text seconds cpu-seconds}, again on a later call; a crash, an
# error line or a failed measure is an error.
proc spice::finish {name} {
    variable folder
    variable started
    variable cpu
    variable finished
    if {[dict exists $finished $name]} {
        return [dict get $finished $name]
    }
    set done [file join $folder $name.status]
    while {![file exists $done] || [file size $done] == 0} {
        after 250
    }
    set seconds [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    set handle [open $done]
    set status [string trim [read $handle]]
    close $handle
    set log [file join $folder $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status ne "0"} {
        error "spice: $name: ngspice exited with $status, see $log"
    }
    foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^\s*\.meas.*failed!?\s*$}} {
        if {[regexp $pattern $text line]} {
            error "spice: $name: [string trim $line] (see $log)"
        }
    }
    set used [read_cpu [file join $folder $name.times]]
    dict set cpu $name $used
    dict set finished $name [list $text $seconds $used]
    return [dict get $finished $name]
}

# TABLES

# The rows up to time end. A row at the end itself is kept, as wrdata writes seven digits.
proc spice::until {table end} {
    set end [measure::Number $end until]
    set count 0
    foreach time [measure::column $table time] {
        if {$time > $end * (1 + 1e-9)} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "spice: the table has fewer than two rows up to [format %.4g $end] s"
    }
    set result [dict create]
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $count-1]
    }
    return $result
}

proc spice::run {name template fields} {
    start $name $template $fields
    return [finish $name]
}

# The value of "name = number" in a log; an absent or non-numeric one is an error.
proc spice::value {text name} {
    if {![regexp "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text -> number]} {
        error "spice: no figure $name in the log"
    }
    return [measure::Number $number $name]
}
