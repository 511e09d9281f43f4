package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_table column crossings diff_crossings match delays missing \
        caused_delays duty lock_index coarse_lock window_edge pp mean worst static_error \
        jitter_pp ck_replica_errors ck_output_delays needed_count trim_code codes figure \
        interpolate duties worst_duty positions reversals
}

# NUMBERS

# Only plain decimal numbers are accepted. Tcl's own [string is double] also passes
# nan, inf, hex and octal forms, and none of those may turn into a figure.
proc measure::Number {token what} {
    if {$token eq "missing"} {
        error "measure: $what: an edge is missing"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]
            || [scan $token %g value] != 1 || !(abs($value) < Inf)} {
        error "measure: $what: \"$token\" is not a finite number"
    }
    return $value
}

proc measure::Numbers {values what} {
    if {[llength $values] == 0} {
        error "measure: $what: empty list"
    }
    set result {}
    foreach value $values {
        lappend result [Number $value $what]
    }
    return $result
}

proc measure::Ascending {values what} {
    set values [Numbers $values $what]
    set previous [lindex $values 0]
    foreach value $values {
        if {$value < $previous} {
            error "measure: $what: times go backwards at $value"
        }
        set previous $value
    }
    return $values
}

proc measure::Direction {direction} {
    if {$direction ni {rise fall both}} {
        error "measure: direction must be rise, fall or both, not \"$direction\""
    }
}

# TABLES

proc measure::read_table {path {required {}}} {
    if {[catch {open $path r} channel]} {
        error "measure: cannot read $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set names {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name $tokens {
                if {![catch {Number $name header}]} {
                    error "measure: $path: first line is not a header of names (wrdata needs wr_vecnames)"
                }
                if {$name in $names} {
                    error "measure: $path: column $name appears twice (wrdata needs wr_singlescale)"
                }
                lappend names $name
            }
            set columns [lrepeat [llength $names] {}]
            continue
        }

        # data row
        if {[llength $tokens] != [llength $names]} {
            error "measure: $path line $lineNumber: [llength $tokens] fields, header has [llength $names]"
        }
        set index 0
        foreach token $tokens {
            lset columns $index end+1 [Number $token "$path line $lineNumber"]
            incr index
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "measure: $path: empty file"
    }
    if {$rows == 0} {
        error "measure: $path: header but no data rows"
    }

    set table [dict create]
    foreach name $names values $columns {
        dict set table $name $values
    }
    foreach name $required {
        column $table $name
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column \"$name\" (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# EDGES

# Returns {time rise|fall} events in time order. With hysteresis the signal must pass
# level +- hysteresis/2 before an edge counts, and the edge is placed at the last crossing
# of the level itself. A trace that starts inside that band gives no edge until it
# leaves the band, to avoid inventing an edge at time zero.
proc measure::Events {times values level hysteresis} {
    set times [Ascending $times crossings]
    set values [Numbers $values crossings]
    if {[llength $times] != [llength $values]} {
        error "measure: crossings: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: crossings: need at least two samples"
    }
    set level [Number $level crossings]
    set hysteresis [Number $hysteresis crossings]
    if {$hysteresis < 0} {
        error "measure: crossings: negative hysteresis $hysteresis"
    }
    set upper [expr {$level + $hysteresis / 2.0}]
    set lower [expr {$level - $hysteresis / 2.0}]

    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$v0 >= $upper} {
        set state high
    } elseif {$hysteresis > 0 ? $v0 <= $lower : $v0 < $level} {
        set state low
    } else {
        set state band
    }

    set events {}
    set rise {}
    set fall {}
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            set rise [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        } elseif {$v0 >= $level && $v1 < $level} {
            set fall [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }

        if {$state ne "high" && $v1 >= $upper} {
            if {$state eq "low"} {
                lappend events [list $rise rise]
            }
            set state high
        } elseif {$state ne "low" && ($hysteresis > 0 ? $v1 <= $lower : $v1 < $level)} {
            if {$state eq "high"} {
                lappend events [list $fall fall]
            }
            set state low
        }

        set t0 $t1
        set v0 $v1
    }
    return $events
}

proc measure::crossings {times values level direction {hysteresis 0}} {
    Direction $direction
    set result {}
    foreach event [Events $times $values $level $hysteresis] {
        lassign $event time kind
        if {$direction eq "both" || $direction eq $kind} {
            lappend result $time
        }
    }
    return $result
}

proc measure::diff_crossings {times a b direction {hysteresis 0}} {
    set a [Numbers $a diff_crossings]
    set b [Numbers $b diff_crossings]
    if {[llength $a] != [llength $b]} {
        error "measure: diff_crossings: traces differ in length"
    }
    set difference [lmap x $a y $b {expr {$x - $y}}]
    return [crossings $times $difference 0 $direction $hysteresis]
}

# PAIRING

# An edge pairs with a reference edge when it lies strictly within half a period of it.
# Ties go to the earlier edge.
proc measure::match {reference edges period} {
    set reference [Ascending $reference match]
    if {[llength $edges]} {
        set edges [Ascending $edges match]
    }
    set period [Number $period match]
    if {$period <= 0} {
        error "measure: match: period must be positive"
    }
    set half [expr {$period / 2.0}]

    set pairs {}
    set first 0
    set count [llength $edges]
    foreach time $reference {
        while {$first < $count && [lindex $edges $first] - $time <= -$half} {
            incr first
        }
        set best missing
        for {set i $first} {$i < $count} {incr i} {
            set delay [expr {[lindex $edges $i] - $time}]
            if {$delay >= $half} {
                break
            }
            if {$best eq "missing" || abs($delay) < abs($best)} {
                set best $delay
            }
        }
        lappend pairs [list $time $best]
    }
    return $pairs
}

proc measure::delays {pairs} {
    return [lmap pair $pairs {lindex $pair 1}]
}

proc measure::missing {pairs} {
    set result {}
    foreach pair $pairs {
        lassign $pair time delay
        if {$delay eq "missing"} {
            lappend result $time
        }
    }
    return $result
}

# Delays of effect edges from the cause edges that made them. The record must start quiet, so the
# first effect after the first cause belongs to it and later pairs follow by order: with a path longer
# than a period, the first effect after a later cause belongs to an earlier one. Effects before the
# first cause are start-up edges and are dropped. A cause whose effect would fall after END has none.
# Every delay must be positive and under LIMIT, and a delay that jumps by half the cause spacing or
# more means a lost or extra edge.
proc measure::caused_delays {causes effects limit {end Inf}} {
    set causes [Ascending $causes caused_delays]
    if {[llength $effects]} {
        set effects [Ascending $effects caused_delays]
    }
    set limit [Number $limit caused_delays]
    if {$limit <= 0} {
        error "measure: caused_delays: limit must be positive"
    }
    if {$end ne "Inf"} {
        set end [Number $end caused_delays]
    }

    set first [lindex $causes 0]
    while {[llength $effects] && [lindex $effects 0] < $first} {
        set effects [lrange $effects 1 end]
    }

    set delays {}
    foreach cause $causes effect [lrange $effects 0 [llength $causes]-1] {
        if {$effect eq ""} {
            if {$cause + $limit > $end} {
                break
            }
            error "measure: caused_delays: no effect within [format %.4g $limit] of the cause at [format %.6g $cause]"
        }
        set delay [expr {$effect - $cause}]
        if {$delay <= 0} {
            error "measure: caused_delays: the edge at [format %.6g $effect] comes before its cause at\
                [format %.6g $cause], so an edge is lost or extra"
        }
        if {$delay >= $limit} {
            error "measure: caused_delays: the cause at [format %.6g $cause] has no effect within\
                [format %.4g $limit] (next paired edge [format %.4g $delay] later)"
        }
        lappend delays $delay
    }
    if {[llength $delays] == 0} {
        error "measure: caused_delays: no cause has its effect within the record"
    }
    for {set i 1} {$i < [llength $delays]} {incr i} {
        set spacing [expr {[lindex $causes $i] - [lindex $causes $i-1]}]
        if {abs([lindex $delays $i] - [lindex $delays $i-1]) >= $spacing / 2.0} {
            error "measure: caused_delays: the delay jumps at the cause at\
                [format %.6g [lindex $causes $i]], so an edge is lost or extra"
        }
    }
    return $delays
}

# DUTY CYCLE

# One cycle runs from a rise to the next rise. Rises and falls alternate by construction.
proc measure::duty {times values level {hysteresis 0}} {
    set events [Events $times $values $level $hysteresis]
    while {[llength $events] && [lindex $events 0 1] ne "rise"} {
        set events [lrange $events 1 end]
    }

    set cycles {}
    for {set i 0} {$i + 2 < [llength $events]} {incr i 2} {
        set rise [lindex $events $i 0]
        set fall [lindex $events $i+1 0]
        set next [lindex $events $i+2 0]
        lappend cycles [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }
    if {[llength $cycles] == 0} {
        error "measure: duty: no complete cycle (fewer than two rises)"
    }
    return [dict create cycles $cycles mean [mean $cycles]]
}

# The duty of every cycle that starts at a rise at or after FROM and ends at the next rise. A trace
# that holds no such cycle is an error, so a lost output cannot pass as a good duty.
proc measure::duties {times values level from {hysteresis 0}} {
    set from [Number $from duties]
    set rises {}
    set falls {}
    foreach event [Events $times $values $level $hysteresis] {
        lassign $event time kind
        lappend [expr {$kind eq "rise" ? "rises" : "falls"}] $time
    }

    set cycles {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$rise < $from} {
            continue
        }
        set fall [lsearch -inline -real -sorted -bisect $falls $next]
        if {$fall eq "" || $fall <= $rise || $fall >= $next} {
            error "measure: duties: no fall between the rises at [format %.6g $rise] and [format %.6g $next]"
        }
        lappend cycles [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }
    if {[llength $cycles] == 0} {
        error "measure: duties: no whole cycle starts at or after [format %.6g $from]"
    }
    return $cycles
}

# The duty farthest from 50 %. Ties keep the earlier value.
proc measure::worst_duty {duties} {
    set duties [Numbers $duties worst_duty]
    set result [lindex $duties 0]
    foreach duty $duties {
        if {$duty < 0 || $duty > 100} {
            error "measure: worst_duty: $duty is not a duty in %"
        }
        if {abs($duty - 50) > abs($result - 50)} {
            set result $duty
        }
    }
    return $result
}

# STATISTICS

proc measure::pp {values} {
    set values [Numbers $values pp]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc measure::mean {values} {
    set values [Numbers $values mean]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Ties keep the earlier value.
proc measure::worst {values} {
    set values [Numbers $values worst]
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# LOCK

# A missing edge counts as out of tolerance.
proc measure::lock_index {errors tolerance} {
    set tolerance [Number $tolerance lock_index]
    if {$tolerance < 0} {
        error "measure: lock_index: negative tolerance"
    }
    if {[llength $errors] == 0} {
        error "measure: lock_index: empty list"
    }
    set inside {}
    foreach value $errors {
        lappend inside [expr {$value ne "missing" && abs([Number $value lock_index]) <= $tolerance}]
    }

    set index -1
    for {set i [expr {[llength $inside] - 1}]} {$i >= 0 && [lindex $inside $i]} {incr i -1} {
        set index $i
    }
    return $index
}

# Cycles are the lock edge index less the fractional edge position of start_time.
# The lock edge is never taken before start_time.
proc measure::coarse_lock {ck_edges errors start_time tolerance} {
    set ck_edges [Ascending $ck_edges coarse_lock]
    set count [llength $ck_edges]
    if {$count < 2} {
        error "measure: coarse_lock: need at least two CK edges"
    }
    if {[llength $errors] != $count} {
        error "measure: coarse_lock: $count CK edges but [llength $errors] errors"
    }
    set start_time [Number $start_time coarse_lock]

    set lock [lock_index $errors $tolerance]
    if {$lock < 0} {
        return -1
    }

    set first 0
    while {$first < $count && [lindex $ck_edges $first] < $start_time} {
        incr first
    }
    if {$first == $count} {
        error "measure: coarse_lock: start_time lies after the last CK edge"
    }
    if {$lock < $first} {
        set lock $first
    }

    set left [expr {$first == 0 ? 0 : $first - 1}]
    set t0 [lindex $ck_edges $left]
    set t1 [lindex $ck_edges $left+1]
    if {$t1 <= $t0} {
        error "measure: coarse_lock: CK edges repeat at $t0"
    }
    set position [expr {$left + ($start_time - $t0) / ($t1 - $t0)}]
    return [expr {$lock - $position}]
}

# The CK edge whose ICLK rise opened the window: the last CK edge before the first WIN rise.
proc measure::window_edge {ck_edges win_rises} {
    set ck_edges [Ascending $ck_edges window_edge]
    if {[llength $win_rises] == 0} {
        error "measure: window_edge: WIN never rises"
    }
    set opened [lindex [Ascending $win_rises window_edge] 0]
    set edge missing
    foreach time $ck_edges {
        if {$time >= $opened} {
            break
        }
        set edge $time
    }
    if {$edge eq "missing"} {
        error "measure: window_edge: WIN rises at [format %.6g $opened], before the first CK edge"
    }
    return $edge
}

# LOOP FIGURES

proc measure::ck_replica_errors {times ck ckb outp outn period {hysteresis 0}} {
    set reference [diff_crossings $times $ck $ckb rise $hysteresis]
    set replica [diff_crossings $times $outp $outn rise $hysteresis]
    return [match $reference $replica $period]
}

proc measure::ck_output_delays {times ck ckb dllclkt supply period {hysteresis 0}} {
    set reference [diff_crossings $times $ck $ckb rise $hysteresis]
    set supply [Number $supply ck_output_delays]
    set output [crossings $times $dllclkt [expr {$supply / 2.0}] rise $hysteresis]
    return [match $reference $output $period]
}

proc measure::static_error {errors tolerance} {
    set lock [lock_index $errors $tolerance]
    if {$lock < 0} {
        error "measure: static_error: the error never stays within tolerance"
    }
    return [mean [lrange $errors $lock end]]
}

proc measure::jitter_pp {errors delays tolerance} {
    if {[llength $errors] != [llength $delays]} {
        error "measure: jitter_pp: [llength $errors] errors but [llength $delays] delays"
    }
    set lock [lock_index $errors $tolerance]
    if {$lock < 0} {
        error "measure: jitter_pp: the error never stays within tolerance"
    }
    return [pp [lrange $delays $lock end]]
}

# OPEN-LOOP ESTIMATE

# Linear between the two neighbouring points of a rising abscissa; outside its span is an error.
proc measure::interpolate {xs ys x what} {
    set xs [Numbers $xs $what]
    set ys [Numbers $ys $what]
    set x [Number $x $what]
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "measure: $what: needs two or more points with a value each"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {[lindex $xs $index] <= [lindex $xs $index-1]} {
            error "measure: $what: the abscissa does not rise at point $index"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $what: $x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set lower [lindex $xs $index-1]
        set upper [lindex $xs $index]
        if {$x <= $upper} {
            set fraction [expr {($x - $lower) / ($upper - $lower)}]
            return [expr {[lindex $ys $index-1] + $fraction * ([lindex $ys $index] - [lindex $ys $index-1])}]
        }
    }
}

# The count at which the open loop's CK-to-replica delay is a whole number of periods, from the delay at
# count 0 and at count 4 (fine code 16) and the backward unit. Above count 1 each unit adds one backward
# unit to the count-4 delay, which holds the first unit's turn-round. Between counts 0 and 1 the delay
# is interpolated. The smallest such count is returned, as the window takes the run of 0 to tCK/t_u
# units. It may exceed 31, where the line is too short.
proc measure::needed_count {delay0 delay4 unit period} {
    foreach name {delay0 delay4 unit period} {
        set $name [Number [set $name] needed_count]
    }
    if {$unit <= 0 || $period <= 0} {
        error "measure: needed_count: unit and period must be positive"
    }
    if {$delay0 <= 0} {
        error "measure: needed_count: the delay at count 0 must be positive"
    }
    set delay1 [expr {$delay4 - 3 * $unit}]
    if {fmod($delay0, $period) == 0} {
        return 0.0
    }
    if {$delay1 > $delay0} {
        set target [expr {ceil($delay0 / $period) * $period}]
        if {$target <= $delay1} {
            return [expr {($target - $delay0) / ($delay1 - $delay0)}]
        }
    } elseif {$delay1 < $delay0} {
        set target [expr {floor($delay0 / $period) * $period}]
        if {$target >= $delay1} {
            return [expr {($delay0 - $target) / ($delay0 - $delay1)}]
        }
    }
    set target [expr {ceil($delay1 / $period) * $period}]
    return [expr {1 + ($target - $delay1) / $unit}]
}

# FINE CODES

# The fine code that brings an error taken at code 16 nearest zero, kept within 1 to 30 so that the
# first TRACK step cannot reach a rail. A longer delay raises the code, so a late replica (positive
# error) needs a lower one.
proc measure::trim_code {error lsb} {
    set error [Number $error trim_code]
    set lsb [Number $lsb trim_code]
    if {$lsb <= 0} {
        error "measure: trim_code: the LSB must be positive"
    }
    return [expr {max(1, min(30, 16 - int(round($error / $lsb))))}]
}

# The distinct codes that BITS (LSB first) hold from FROM to TO. Only samples where every bit lies
# within a tenth of the supply from a rail count, to avoid reading a code halfway through a change.
proc measure::codes {times bits supply from to} {
    set times [Ascending $times codes]
    if {[llength $bits] == 0} {
        error "measure: codes: no bits"
    }
    set columns {}
    foreach column $bits {
        set column [Numbers $column codes]
        if {[llength $column] != [llength $times]} {
            error "measure: codes: [llength $times] times but a bit has [llength $column] values"
        }
        lappend columns $column
    }
    set supply [Number $supply codes]
    set from [Number $from codes]
    set to [Number $to codes]
    if {$supply <= 0 || $to <= $from} {
        error "measure: codes: the supply and the span must be positive"
    }
    set margin [expr {$supply / 10.0}]

    set seen {}
    set index 0
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            set code 0
            set weight 1
            foreach column $columns {
                set value [lindex $column $index]
                if {$value >= $supply - $margin} {
                    incr code $weight
                } elseif {$value > $margin} {
                    set code ""
                    break
                }
                set weight [expr {2 * $weight}]
            }
            if {$code ne ""} {
                lappend seen $code
            }
        }
        incr index
    }
    if {[llength $seen] == 0} {
        error "measure: codes: no settled code between [format %.6g $from] and [format %.6g $to]"
    }
    return [lsort -integer -unique $seen]
}

# The weighted sum of COLUMNS at each settled sample from FROM on, as {time value} at the first such
# sample and at every change. Samples with any column away from both rails are passed over, as for
# codes.
proc measure::positions {times columns weights supply from} {
    set times [Ascending $times positions]
    set from [Number $from positions]
    if {[llength $columns] == 0 || [llength $columns] != [llength $weights]} {
        error "measure: positions: [llength $columns] columns but [llength $weights] weights"
    }
    set weights [Numbers $weights positions]
    set checked {}
    foreach column $columns {
        set column [Numbers $column positions]
        if {[llength $column] != [llength $times]} {
            error "measure: positions: [llength $times] times but a column has [llength $column] values"
        }
        lappend checked $column
    }
    set supply [Number $supply positions]
    if {$supply <= 0} {
        error "measure: positions: the supply must be positive"
    }
    set margin [expr {$supply / 10.0}]

    set history {}
    set last ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < $from} {
            continue
        }
        set value 0
        foreach column $checked weight $weights {
            set level [lindex $column $index]
            if {$level >= $supply - $margin} {
                set value [expr {$value + $weight}]
            } elseif {$level > $margin} {
                set value ""
                break
            }
        }
        if {$value ne "" && $value != $last} {
            lappend history [list [lindex $times $index] $value]
            set last $value
        }
    }
    if {[llength $history] == 0} {
        error "measure: positions: no settled sample from [format %.6g $from] on"
    }
    return $history
}

# Indices of the values that reverse the previous move. Equal neighbours make no move.
proc measure::reversals {values} {
    set values [Numbers $values reversals]
    set result {}
    set direction 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set step [expr {[lindex $values $index] - [lindex $values $index-1]}]
        if {$step == 0} {
            continue
        }
        set move [expr {$step > 0 ? 1 : -1}]
        if {$direction != 0 && $move != $direction} {
            lappend result $index
        }
        set direction $move
    }
    return $result
}

# OUTPUT

proc measure::figure {name value {scale 1} {template %.6g}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "measure: figure: bad name \"$name\""
    }
    set value [expr {[Number $value $name] * [Number $scale $name]}]
    return "$name = [format $template $value]"
}
