package require Tcl 8.6

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable names {t_rx t_rx_r t_buf t_entry t_u t_u_fwd t_u_bwd t_sum t_mux t_f0 t_lsb t_fb t_out t_ap t_launch}
}
source [file join $model::here compile.tcl]
source [file join $model::here .. scripts measure.tcl]

# NUMBERS

proc model::spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]
            || [scan $number %g value] != 1} {
        error "model: not a SPICE number: \"$text\""
    }
    if {$suffix eq ""} { return $value }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# PARAMETER FILES
# Only plain values are read back. t_launch is an expression of the others and is recomputed.
proc model::read_params {path} {
    variable names
    if {[catch {open $path} channel]} {
        error "model: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([^\s$]+)} $line -> name value]} {
            if {$name eq "t_launch"} continue
            dict set values $name [spice_value $value]
        }
    }
    foreach name $names {
        if {$name ne "t_launch" && ![dict exists $values $name]} {
            error "model: $path has no $name"
        }
    }
    dict set values t_launch [launch_delay $values]
    return $values
}

# No centring: the count read truncates, as the cells' does.
proc model::launch_delay {values} {
    return [expr {[dict get $values t_entry] + [dict get $values t_sum] - [dict get $values t_mux]}]
}

# Loop delay at count 0 and fine code 16, the architecture's T_fixed. t_fb holds RX_R.
proc model::fixed_delay {values} {
    return [expr {[dict get $values t_buf] + [dict get $values t_entry] + [dict get $values t_sum]
        + [dict get $values t_f0] + 16 * [dict get $values t_lsb] + [dict get $values t_fb]}]
}

proc model::write_params {path values heading} {
    set notes {
        t_rx     "receiver, CK crossing to REF"
        t_rx_r   "RX_R, replica crossing to FB"
        t_buf    "clock buffer"
        t_entry  "ICLK to A0 at count 0"
        t_u      "mean of the forward and backward units"
        t_u_fwd  "forward unit"
        t_u_bwd  "backward unit"
        t_sum    "A0 to Q through SUM"
        t_mux    "ICLK to Q through MUX"
        t_f0     "FINE at code 0, from code 16 on the hold path less 16 steps"
        t_lsb    "FINE step, least squares over codes 0 to 31"
        t_fb     "FINE output to FB, split, replica and RX_R"
        t_out    "FINE output to DLLCLKT at the far end of its tree"
        t_ap     "detector offset, positive needs FB earlier"
    }
    set lines [list "* $heading"]
    dict for {name note} $notes {
        lappend lines [format ".param %-8s = %.2fp  \$ %s" $name [expr {[dict get $values $name] * 1e12}] $note]
    }
    lappend lines ".param t_launch = {t_entry + t_sum - t_mux}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# RUN FILES
# options: params, tck, cycles, mode (powerup or acquire), preroll, preset_count, unit_lsb, and drift
# {direction up|down start CYCLE ramp CYCLES}.
proc model::write_run {dir options} {
    variable here
    set defaults {tck 1.25e-9 cycles 40 mode powerup preroll 2 preset_count 0 drift {}}
    set options [dict merge $defaults $options]
    foreach key {params unit_lsb} {
        if {![dict exists $options $key]} {
            error "model: run option $key is missing"
        }
    }
    dict with options {}
    set values [read_params $params]
    foreach {name value} [list tck $tck] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model: $name must be a positive number, not \"$value\""
        }
    }
    foreach {name value} [list cycles $cycles preroll $preroll preset_count $preset_count] {
        if {![string is integer -strict $value] || $value < 0} {
            error "model: $name must be a whole number, not \"$value\""
        }
    }
    if {[launch_delay $values] < -200e-12} {
        error "model: t_launch of [format %.1f [expr {[launch_delay $values] * 1e12}]] ps is out of the deck's range"
    }
    file mkdir $dir

    # TIMING
    set t_ck0 200e-12
    set t_pre [expr {$preroll * $tck}]
    set lines [list \
        ".param tck = $tck" \
        ".param t_ck0 = $t_ck0" \
        ".param t_stop = [expr {$t_ck0 + ($preroll + $cycles) * $tck + 10e-12}]" \
        ".param t_rst_logic = [expr {$t_pre + 105e-12}]" \
        ".param t_rst_div = [expr {$t_pre + 275e-12}]" \
        ".param launch_offset = [launch_delay $values]" \
        ".param npreset = [expr {$mode eq "acquire" ? $preset_count : 0}]"]

    # DRIFT
    set fixed [fixed_delay $values]
    set codes [drift_codes $drift $preroll $cycles]
    if {$drift eq ""} {
        lappend lines ".param t_drift_step = 3p"
    } else {
        set share [expr {[dict get $drift direction] eq "up" ? 0.2 : 0.25}]
        lappend lines ".param t_drift_step = [expr {max($share * $fixed / 63.0, 2e-12)}]"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set points {0 0}
        set level 0
        foreach {cycle code} $codes {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set time [expr {$t_ck0 + $cycle * $tck}]
                lappend points [expr {$time - 1e-12}] $level $time $next
                set level $next
            }
        }
        lappend lines "vdrift$bit drift${bit}_a 0 pwl([join $points])"
    }
    set channel [open [file join $dir run.inc] w]
    puts $channel [join $lines \n]
    close $channel

    # LOGIC
    set vvp [logic::compile $dir $mode $unit_lsb $preset_count]
    set channel [open [file join $dir ctrl.inc] w]
    puts $channel [logic::instance [file tail $vvp]]
    close $channel

    # DECK
    set channel [open [file join $here loop.cir]]
    set deck [read $channel]
    close $channel
    if {[regsub -line {^\.include params\.inc$} $deck ".include \"[file normalize $params]\"" deck] != 1} {
        error "model: loop.cir has no single .include params.inc line"
    }
    set channel [open [file join $dir loop.cir] w]
    puts -nonewline $channel $deck
    close $channel
    return [dict create t_ck0 $t_ck0 release [expr {$t_pre + 105e-12}] tck $tck fixed $fixed preroll $preroll]
}

# Drift code against cycle, as {cycle code ...} at the CK rises where it changes. Up ramps 0 to 63 and
# down 63 to 0, over ramp cycles from start.
proc model::drift_codes {drift preroll cycles} {
    if {$drift eq ""} {
        return {}
    }
    foreach key {direction start ramp} {
        if {![dict exists $drift $key]} {
            error "model: drift needs $key"
        }
    }
    dict with drift {}
    if {$direction ni {up down}} {
        error "model: drift direction must be up or down, not \"$direction\""
    }
    if {![string is integer -strict $start] || ![string is integer -strict $ramp] || $ramp < 63} {
        error "model: drift start and ramp must be whole cycles, the ramp at least 63"
    }
    set result {}
    set previous -1
    for {set cycle 0} {$cycle <= $preroll + $cycles} {incr cycle} {
        set step [expr {min(max($cycle - $preroll - $start, 0), $ramp) * 63 / $ramp}]
        set code [expr {$direction eq "up" ? $step : 63 - $step}]
        if {$code != $previous} {
            lappend result $cycle $code
            set previous $code
        }
    }
    return $result
}

proc model::ck_time_of {info cycle} {
    return [expr {[dict get $info t_ck0] + ([dict get $info preroll] + $cycle) * [dict get $info tck]}]
}

# RUN
proc model::run {dir} {
    set start [clock milliseconds]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b loop.cir > loop.log 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open [file join $dir loop.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "model: ngspice failed in $dir: $message"
    }
    foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*[Tt]imestep too small.*$}} {
        if {[regexp $pattern $log line]} {
            error "model: [string trim $line] (see [file join $dir loop.log])"
        }
    }
    return [list [file join $dir model.vcd] $seconds]
}

# VCD
# Returns a dict of each requested signal's changes, {time value ...}, time in seconds and values 0, 1
# or x. A requested signal that is not declared, a vector, or a line that does not parse is an error.
proc model::read_vcd {path names} {
    if {[catch {open $path} channel]} {
        error "model: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set scale {}
    set ids [dict create]
    set changes [dict create]
    set time -1
    set in_header 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$in_header} {
            if {[regexp {^\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end$} $line -> count unit]} {
                set scale [expr {$count * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1} $unit]}]
            } elseif {[regexp {^\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(\s+\[[^]]*\])?\s+\$end$} $line -> width id name]} {
                if {$name in $names} {
                    if {$width != 1} {
                        error "model: $path: $name is $width bits wide"
                    }
                    dict lappend ids $id $name
                    dict set changes $name {}
                }
            } elseif {[string match {$enddefinitions*} $line]} {
                set in_header 0
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$scale eq ""} {
                error "model: $path has no timescale"
            }
            set next [expr {$stamp * $scale}]
            if {$next < $time} {
                error "model: $path line $number: time goes backwards"
            }
            set time $next
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value id]} {
            if {[dict exists $ids $id]} {
                set value [string map {X x z x Z x} $value]
                foreach name [dict get $ids $id] {
                    dict lappend changes $name [expr {max($time, 0)}] $value
                }
            }
        } elseif {![regexp {^\$(dumpvars|end|comment.*)$} $line] && ![regexp {^[bBrR]\S+\s+\S+$} $line]} {
            error "model: $path line $number does not parse: \"$line\""
        }
    }
    if {$in_header} {
        error "model: $path ends inside its header"
    }
    foreach name $names {
        if {![dict exists $changes $name]} {
            error "model: $path has no signal $name"
        }
    }
    return $changes
}

# Times at which a signal goes from 0 to 1. A change from x to 1 is not an edge.
proc model::rises {changes} {
    set result {}
    set level x
    foreach {time value} $changes {
        if {$level eq "0" && $value eq "1"} {
            lappend result $time
        }
        set level $value
    }
    return $result
}

proc model::falls {changes} {
    set result {}
    set level x
    foreach {time value} $changes {
        if {$level eq "1" && $value eq "0"} {
            lappend result $time
        }
        set level $value
    }
    return $result
}

# The level of a signal at a time, x before its first change.
proc model::level_at {changes at} {
    set level x
    foreach {time value} $changes {
        if {$time > $at} break
        set level $value
    }
    return $level
}

# CYCLE FIGURES
# CK rises from the first one at or after from, each with its replica error and its CK-to-DLLCLKT
# delay (missing where no edge pairs with it).
proc model::cycles {signals tck from} {
    set ck [lmap time [rises [dict get $signals ckd]] {expr {$time >= $from - 1e-13 ? $time : [continue]}}]
    if {[llength $ck] < 2} {
        error "model: fewer than two CK rises after [format %.3g $from] s"
    }
    set replica [rises [dict get $signals replica]]
    set output [rises [dict get $signals dllclkt]]
    return [list $ck [measure::match $ck $replica $tck] [measure::match $ck $output $tck]]
}

# Cycles from the first CK rise at or after from to the first cycle from which the error stays within
# tolerance, or 999 if it never does. A run whose last cycles are out of tolerance has not locked.
proc model::lock_cycles {error_pairs tolerance} {
    set index [measure::lock_index [measure::delays $error_pairs] $tolerance]
    return [expr {$index < 0 ? 999 : $index + 1}]
}

# PRESET
# CK-to-replica error of the open loop at a count and fine code 16, wrapped into one period.
proc model::open_loop_error {values count tck} {
    set delay [expr {[fixed_delay $values] + [dict get $values t_rx] - [dict get $values t_rx_r]
        + $count * [dict get $values t_u_bwd]}]
    return [expr {$delay - $tck * round($delay / $tck)}]
}

# The smallest count whose error lands within half a unit of the preset, else the nearest.
proc model::preset_count {values preset tck} {
    set best 0
    set best_miss Inf
    for {set count 0} {$count <= 31} {incr count} {
        set miss [expr {abs([open_loop_error $values $count $tck] - $preset)}]
        if {$miss <= [dict get $values t_u_bwd] / 2} {
            return $count
        }
        if {$miss < $best_miss} {
            set best $count
            set best_miss $miss
        }
    }
    return $best
}

proc model::unit_lsb {values} {
    return [expr {max(1, min(31, round([dict get $values t_u_bwd] / [dict get $values t_lsb])))}]
}
