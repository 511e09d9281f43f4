package require Tcl 8.6
package provide stage 1.0

# SHARED STAGE
# The blocks bench and the loop bench open with the same blocks stage at a corner: the open loops, the
# line and fine decks and the model fit. Whichever of the two starts it first runs it; the other waits
# and reads its result. The result is filed under a key that hashes everything the stage reads (the
# corner's model header, the cells, the scripts, the stage's bench templates, the cell parents, the
# model and the control logic, and the corner's settings), so a bench whose circuit or corner differs,
# as under a planted fault, never reads another's result.
namespace eval stage {
    variable poll 1000  ;# ms between looks at a stage that another bench is running
}

# The text that the key hashes: each file's name and contents, then each setting. Files are given as
# glob patterns under root. The first line of the cells netlist names the bench that signoff wrote it
# for, and is left out.
proc stage::inputs {root header netlist patterns settings} {
    set text ""
    set files [list header $header netlist $netlist]
    foreach pattern $patterns {
        foreach path [lsort [glob -nocomplain -types f -directory $root $pattern]] {
            lappend files [string range $path [string length $root/] end] $path
        }
    }
    foreach {name path} $files {
        if {[catch {open $path rb} handle]} {
            error "stage: cannot read $path"
        }
        set contents [read $handle]
        close $handle
        if {$name eq "netlist"} {
            regsub {\A\* The cells of bench \S+\n} $contents "" contents
        }
        append text "FILE $name [string length $contents]\n$contents\n"
    }
    foreach {name value} $settings {
        append text "SETTING $name=$value\n"
    }
    return $text
}

proc stage::key {text} {
    if {[catch {exec sha256sum << $text} line] || ![regexp {^([0-9a-f]{64})\s} $line -> key]} {
        error "stage: sha256sum failed: $line"
    }
    return $key
}

# The settings that a stage follows: every SIGNOFF_ variable but the run's own paths, and the names
# given, each as name and value (empty where unset).
proc stage::settings {names} {
    set settings {}
    foreach name [lsort [array names ::env SIGNOFF_*]] {
        if {$name ni {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} {
            lappend settings $name $::env($name)
        }
    }
    foreach name $names {
        lappend settings $name [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    return $settings
}

# A process that has ended, though not yet reaped by its parent, is not alive.
proc stage::Alive {id} {
    if {[catch {open /proc/$id/stat r} handle]} {
        return 0
    }
    set text [read $handle]
    close $handle
    return [expr {![regexp {\) Z } $text]}]
}

proc stage::Read {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc stage::Write {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Runs body in the caller for the folder's key, or waits for the process that runs it, and returns
# {ran result} or {read result}. The owner writes its process id in the folder's owner file; a result
# is written whole or not at all. A stage that failed while this process waited fails it too, with its
# error; one that failed before this process came is run again. A stage whose owner has ended without
# a result (killed at a time-out) is taken over.
proc stage::share {folder body} {
    variable poll
    set begun [clock seconds]
    file mkdir $folder
    set owner [file join $folder owner]
    set result [file join $folder result]
    set failed [file join $folder failed]
    while 1 {
        if {[file exists $result]} {
            return [list read [Read $result]]
        }
        if {[file exists $failed]} {
            if {[file mtime $failed] < $begun} {
                file delete -force $failed $owner
                continue
            }
            error "stage: the shared stage failed in the run that ran it: [Read $failed]"
        }
        if {![catch {open $owner {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            if {[catch {uplevel 1 $body} value options]} {
                Write $failed $value
                return -options $options $value
            }
            Write $result $value
            return [list ran $value]
        }
        if {![catch {Read $owner} id] && [string is integer -strict [string trim $id]]
                && ![Alive [string trim $id]]
                && ![file exists $result] && ![file exists $failed]} {
            file delete -force $owner
            continue
        }
        after $poll
    }
}
