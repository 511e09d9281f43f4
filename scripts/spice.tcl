package require Tcl 8.6
package provide spice 1.0

namespace eval spice {
    variable folder [pwd]
    variable header ""
    variable netlist ""
    variable root [pwd]
    # Decks one bench runs at once.
    variable parallel 6
    variable cpu [dict create]  ;# CPU seconds of each finished deck
    variable finished [dict create]  ;# what finish returned for each deck
    # Machine-wide ngspice slots, one a core unless LEMUR_NGSPICE_SLOTS says otherwise. A deck with
    # both lines holds about 1.4 GB and a whole loop 2.1 GB, and signoff runs many benches side by
    # side, so every deck takes a slot before it starts.
    variable slot_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        lemur-strobe-ngspice-slots]
    variable priority 2  ;# 0 for the loop bench, 1 for the blocks bench, 2 for the others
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
    set slot [Acquire]
    set process [exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1; status=\$?; times > '$times'; echo \$status > '$done'; rm -f '$slot'" &]
    set handle [open $slot a]
    puts $handle $process
    close $handle
    dict set started $name [clock milliseconds]
}

# SLOTS

# nproc is asked without the OMP_NUM_THREADS=1 that signoff sets for its tools, which it would follow.
proc spice::Slots {} {
    if {[info exists ::env(LEMUR_NGSPICE_SLOTS)]} {
        set count $::env(LEMUR_NGSPICE_SLOTS)
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        error "spice: nproc failed and LEMUR_NGSPICE_SLOTS is not set"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "spice: the slot count must be a whole number of at least 1, not $count"
    }
    return $count
}

# Takes a free slot file and returns its path. The file holds this process's id and then the deck's
# shell, which deletes it when ngspice ends. Waiting decks queue by priority and then by arrival, so the
# loop bench, whose two long decks come last, is not kept waiting behind a queue of short benches.
proc spice::Acquire {} {
    variable slot_folder
    variable priority
    file mkdir [file join $slot_folder queue]
    set count [Slots]
    set ticket [file join $slot_folder queue [format %d.%015d.%d $priority [clock milliseconds] [pid]]]
    close [open $ticket w]
    while 1 {
        set free {}
        for {set index 0} {$index < $count} {incr index} {
            set path [file join $slot_folder slot$index]
            Reclaim $path
            if {![file exists $path]} {
                lappend free $path
            }
        }
        set rank [lsearch -exact [Queue] [file tail $ticket]]
        if {$rank < 0} {
            # A ticket deleted by another process's clean-up is written again under its own name, so
            # it keeps its place in the queue.
            close [open $ticket w]
        } elseif {$rank < [llength $free]} {
            foreach path $free {
                if {![catch {open $path {WRONLY CREAT EXCL}} handle]} {
                    puts $handle [pid]
                    close $handle
                    file delete -force $ticket
                    return $path
                }
            }
        }
        after 500
    }
}

# The queue's tickets in their order, after those of ended processes are dropped.
proc spice::Queue {} {
    variable slot_folder
    set live {}
    foreach path [glob -nocomplain -directory [file join $slot_folder queue] *] {
        set name [file tail $path]
        if {![regexp {^\d+\.\d+\.(\d+)$} $name -> id] || ![file exists /proc/$id]} {
            file delete -force $path
            continue
        }
        lappend live $name
    }
    return [lsort -dictionary $live]
}

# A slot whose processes have all ended was left by a bench that was killed, and is freed. A file
# only just made may not have its ids yet.
proc spice::Reclaim {path} {
    if {[catch {file mtime $path} made] || [clock seconds] - $made < 10} {
        return
    }
    if {[catch {open $path} handle]} {
        return
    }
    set ids [read $handle]
    close $handle
    foreach id $ids {
        if {[file exists /proc/$id]} {
            return
        }
    }
    file delete -force $path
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
    # An error line, an aborted or cut run, an unknown command, an ignored card, a missing file or a
    # failed measure makes the log worthless.
    set patterns {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=).*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*interrupted due to error.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*no such command.*$}
        {(?n)^.*is not a valid .* line, ignored.*$}
        {(?n)^\s*Undefined parameter.*$}
        {(?n)^.*Unable to open.*$}
        {(?n)^\s*Too (few|many) parameters for subcircuit.*$}
        {(?n)^\s*\.?meas(ure)?\s.*failed!?\s*$}
    }
    foreach pattern $patterns {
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
