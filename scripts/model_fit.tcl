package require Tcl 8.6

namespace eval model_fit {
    variable here [file dirname [file normalize [info script]]]
    variable tck 1.25e-9
    variable t_ck0 200e-12
    # path deck: hold cycles, MUX cycles and the stop; SEL rises where the open-loop record ends (7.04)
    variable hold_cycles {3 4 5}
    variable mux_cycles {8}
    variable path_stop 9.6
    variable path_deck ""  ;# path, or fit_path where the blocks bench runs at another clock
    # fit_fine: each code holds two cycles from cycle 2, and the second one is timed
    variable fine_first 2
    # fit_det: FB skews in ps and the cycle whose decision is read
    variable det_skews {-16 -12 -8 -4 0 4 8 12 16}
    variable det_cycle 1
    variable tolerance 25e-12
    variable cpu [dict create]  ;# CPU seconds of each model run
}
source [file join $model_fit::here measure.tcl]
source [file join $model_fit::here .. model model.tcl]

# MEASUREMENTS

# Each edge of from with the first edge of to after it, which must come before the next edge of from:
# a stage longer than the spacing of its edges, or a missing edge, is an error.
proc model_fit::edge_delays {from to what} {
    set from [measure::Ascending $from $what]
    set to [measure::Ascending $to $what]
    set result {}
    set index 0
    set count [llength $to]
    foreach edge $from next [lrange $from 1 end] {
        while {$index < $count && [lindex $to $index] <= $edge} {
            incr index
        }
        if {$index == $count || ($next ne "" && [lindex $to $index] >= $next)} {
            error "model_fit: $what: no output edge follows the input edge at [format %.4g $edge] s"
        }
        lappend result [expr {[lindex $to $index] - $edge}]
    }
    return $result
}

# Delay of a stage on the first rise of from at or after each listed time, averaged. The output edge
# must come before the next input edge.
proc model_fit::stage_delay {from to times what} {
    set from [measure::Ascending $from $what]
    set delays {}
    foreach time $times {
        set index 0
        while {$index < [llength $from] && [lindex $from $index] < $time} {
            incr index
        }
        if {$index == [llength $from]} {
            error "model_fit: $what: no input edge after [format %.4g $time] s"
        }
        set edges [lrange $from $index $index+1]
        if {[llength $edges] == 1} {
            set following {}
            foreach edge [measure::Ascending $to $what] {
                if {$edge > [lindex $edges 0]} {
                    set following $edge
                    break
                }
            }
            if {$following eq ""} {
                error "model_fit: $what: no output edge follows the input edge at [format %.4g [lindex $edges 0]] s"
            }
            lappend delays [expr {$following - [lindex $edges 0]}]
        } else {
            set before [lmap edge $to {expr {$edge < [lindex $edges 1] ? $edge : [continue]}}]
            if {[llength $before] == 0} {
                error "model_fit: $what: no output edge follows the input edge at [format %.4g [lindex $edges 0]] s"
            }
            lappend delays [lindex [edge_delays [lrange $edges 0 0] $before $what] 0]
        }
    }
    return [measure::mean $delays]
}

# Least-squares line through delay against code, with every step checked. Returns
# {offset lsb min_step max_step worst_residual}. A step that is not positive is an error.
proc model_fit::fine_line {delays} {
    set delays [measure::Numbers $delays fine_line]
    set count [llength $delays]
    if {$count < 2} {
        error "model_fit: fine_line: need at least two codes"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set code 0
    foreach delay $delays {
        set sx [expr {$sx + $code}]
        set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $code * $code}]
        set sxy [expr {$sxy + $code * $delay}]
        incr code
    }
    set lsb [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $lsb * $sx) / $count}]
    set steps {}
    foreach previous [lrange $delays 0 end-1] next [lrange $delays 1 end] {
        lappend steps [expr {$next - $previous}]
    }
    set low [tcl::mathfunc::min {*}$steps]
    if {$low <= 0} {
        error "model_fit: fine_line: the bank is not monotonic, code [lsearch -exact $steps $low] to the next moves by [format %.2f [expr {$low * 1e12}]] ps"
    }
    set residuals {}
    set code 0
    foreach delay $delays {
        lappend residuals [expr {$delay - $offset - $lsb * $code}]
        incr code
    }
    return [list $offset $lsb $low [tcl::mathfunc::max {*}$steps] [measure::worst $residuals]]
}

# The skew (FB less REF) at which the decision changes, the midpoint between the last EARLY and the
# first late detector. Decisions must change exactly once, from EARLY to late, as the skew grows.
proc model_fit::flip_skew {skews decisions} {
    if {[llength $skews] != [llength $decisions] || [llength $skews] < 2} {
        error "model_fit: flip_skew: [llength $skews] skews and [llength $decisions] decisions"
    }
    set pairs [lsort -real -index 0 [lmap skew [measure::Numbers $skews flip_skew] decision $decisions {
        if {$decision ni {0 1}} {
            error "model_fit: flip_skew: decision \"$decision\" is not 0 or 1"
        }
        list $skew $decision
    }]]
    set flips {}
    foreach left [lrange $pairs 0 end-1] right [lrange $pairs 1 end] {
        if {[lindex $left 1] != [lindex $right 1]} {
            lappend flips [list $left $right]
        }
    }
    if {[llength $flips] != 1} {
        error "model_fit: flip_skew: the decision changes [llength $flips] times over the skews"
    }
    lassign [lindex $flips 0] left right
    if {[lindex $left 1] != 1} {
        error "model_fit: flip_skew: late below the flip and EARLY above it, so the sense is swapped"
    }
    return [expr {([lindex $left 0] + [lindex $right 0]) / 2.0}]
}

# Worst cycle-by-cycle difference of two lists of {ck_edge delay}. Cycles pair on CK edges within a
# quarter period. A cycle with an edge in one run and none in the other, or a CK edge of one run
# with no partner, is an error. A cycle missing in both is left out.
proc model_fit::deviation {reference model period} {
    set period [measure::Number $period deviation]
    if {[llength $reference] == 0 || [llength $model] == 0} {
        error "model_fit: deviation: empty run"
    }
    set worst {}
    foreach pair $reference {
        lassign $pair edge delay
        set edge [measure::Number $edge deviation]
        set partner {}
        foreach candidate $model {
            if {abs([measure::Number [lindex $candidate 0] deviation] - $edge) < $period / 4} {
                set partner $candidate
                break
            }
        }
        if {$partner eq ""} {
            error "model_fit: deviation: the model has no cycle at [format %.4g $edge] s"
        }
        set other [lindex $partner 1]
        if {$delay eq "missing" && $other eq "missing"} continue
        if {$delay eq "missing" || $other eq "missing"} {
            error "model_fit: deviation: cycle at [format %.4g $edge] s has an output edge in one run only"
        }
        set difference [expr {[measure::Number $other deviation] - [measure::Number $delay deviation]}]
        if {$worst eq "" || abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    if {[llength $model] != [llength $reference]} {
        error "model_fit: deviation: [llength $reference] cycles against [llength $model] in the model"
    }
    if {$worst eq ""} {
        error "model_fit: deviation: no cycle has an output edge"
    }
    return $worst
}

# FIT DECKS

proc model_fit::ck_time {cycle} {
    variable tck
    variable t_ck0
    return [expr {$t_ck0 + $cycle * $tck}]
}

# The path deck is started by the blocks bench with its own decks.
proc model_fit::start {} {
    variable tck
    variable det_skews
    variable det_cycle
    variable fine_first
    set clocked [dict create CORNER $::corner TCK [format %.6g $tck]]

    # Codes 0 to 31 upward.
    set sources {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set points {0 0}
        set level 0
        for {set code 0} {$code < 32} {incr code} {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set time [ck_time [expr {$fine_first + 2 * $code + 0.25}]]
                lappend points $time [expr {$level ? "{vdd}" : 0}] [expr {$time + 50e-12}] [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        lappend sources "vc$bit c$bit 0 pwl([join $points])"
    }
    spice::start fit_fine fit_fine.sp [dict merge $clocked [dict create \
        CODES [join $sources \n] STOP [format %.6g [ck_time [expr {$fine_first + 64.5}]]]]]

    set lines {}
    set columns {}
    foreach skew $det_skews {
        set name [expr {$skew < 0 ? "m[expr {-$skew}]" : "p$skew"}]
        set delay [expr {$skew * 1e-12}]
        lappend lines \
            "vfbp$name fbp${name}_src 0 pulse(0.5 1.0 {t_ck0-50p+$delay} 100p 100p {tck/2-100p} {tck})" \
            "vfbn$name fbn${name}_src 0 pulse(1.0 0.5 {t_ck0-50p+$delay} 100p 100p {tck/2-100p} {tck})" \
            "rfbp$name fbp${name}_src fbp$name 40" \
            "rfbn$name fbn${name}_src fbn$name 40" \
            "cfbp$name fbp$name 0 0.3p" \
            "cfbn$name fbn$name 0 0.3p" \
            "xrxref$name ck ckb ref$name pd vpwr 0 rx" \
            "xrxfb$name fbp$name fbn$name fb$name pd vpwr 0 rx" \
            "xbufref$name ref$name iclk$name vpwr 0 clkbuf" \
            "xbuffb$name fb$name fbb$name vpwr 0 clkbuf" \
            "xdet$name ref$name fb$name iclk$name early$name vpwr 0 det"
        lappend columns v(ref$name) v(fb$name) v(xdet$name.q)
    }
    spice::start fit_det fit_det.sp [dict merge $clocked [dict create \
        DETECTORS [join $lines \n] COLUMNS [join $columns] STOP [format %.6g [ck_time [expr {$det_cycle + 1}]]]]]
}

# FIT

proc model_fit::rises {table name level {hysteresis 0.1}} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] $level rise $hysteresis]
}

proc model_fit::finish {blocks} {
    global vdd
    variable tck
    variable hold_cycles
    variable mux_cycles
    variable fine_first
    variable det_skews
    variable det_cycle
    variable path_deck
    foreach key {unit fwd bwd count0 fine_range replica path_error path4_error vreg} {
        if {![dict exists $blocks $key]} {
            error "model_fit: the blocks dict has no $key"
        }
    }
    lassign [spice::finish $path_deck] path_log path_s
    lassign [spice::finish fit_fine] fine_log fine_s
    lassign [spice::finish fit_det] det_log det_s
    set half [expr {$vdd / 2}]

    # HOLD AND MUX PATHS
    set table [measure::read_table [file join $spice::folder $path_deck.dat] \
        {time v(ck) v(ckb) v(ref) v(iclk) v(pra0) v(q) v(fout) v(dllclkt) v(repp) v(repn) v(fb) v(fbb)}]
    set times [measure::column $table time]
    set ck [measure::diff_crossings $times [measure::column $table v(ck)] [measure::column $table v(ckb)] rise 0.05]
    set rep [measure::diff_crossings $times [measure::column $table v(repp)] [measure::column $table v(repn)] rise 0.05]
    set ref [rises $table v(ref) $half]
    set iclk [rises $table v(iclk) $half]
    # A0 swings on VREG, so it is timed 0.1 V under mid-supply as in the blocks bench.
    set a0 [rises $table v(pra0) [expr {$half - 0.1}]]
    set q [rises $table v(q) $half]
    set fout [rises $table v(fout) $half]
    set out [rises $table v(dllclkt) $half]
    set fb [rises $table v(fb) $half]
    set fbb [rises $table v(fbb) $half]
    set hold [lmap cycle $hold_cycles {ck_time $cycle}]
    set mux [lmap cycle $mux_cycles {ck_time $cycle}]

    set fit [dict create]
    dict set fit t_rx [stage_delay $ck $ref $hold receiver]
    dict set fit t_buf [stage_delay $ref $iclk $hold clkbuf]
    set entry [stage_delay $iclk $a0 $hold entry]
    dict set fit t_sum [stage_delay $a0 $q [lmap time $hold {expr {$time + $entry}}] sum]
    dict set fit t_mux [stage_delay $iclk $q $mux mux]
    set fine16 [stage_delay $q $fout $hold fine]
    dict set fit t_out [stage_delay $fout $out $hold output]
    dict set fit t_fb [stage_delay $fout $fb $hold replica]
    dict set fit t_rx_r [stage_delay $rep $fb $hold rx_r]
    set buf_r [stage_delay $fb $fbb $hold clkbuf_r]

    # LINE, FROM THE BLOCKS BENCH
    dict set fit t_u_fwd [dict get $blocks fwd]
    dict set fit t_u_bwd [dict get $blocks bwd]
    dict set fit t_u [dict get $blocks unit]
    dict set fit t_entry [dict get $blocks count0]

    # FINE BANK
    set table [measure::read_table [file join $spice::folder fit_fine.dat] {time v(q) v(fout)}]
    set q [rises $table v(q) $half]
    set fout [rises $table v(fout) $half]
    set delays {}
    for {set code 0} {$code < 32} {incr code} {
        lappend delays [stage_delay $q $fout [list [ck_time [expr {$fine_first + 2 * $code + 1}]]] "fine code $code"]
    }
    # The sweep gives the slope and the steps. Its MUX-driven input is not the SUM edge of the loop,
    # so the offset is set from code 16 on the hold path.
    lassign [fine_line $delays] offset lsb low high residual
    dict set fit t_f0 [expr {$fine16 - 16 * $lsb}]
    dict set fit t_lsb $lsb

    # DETECTOR
    set table [measure::read_table [file join $spice::folder fit_det.dat]]
    set times [measure::column $table time]
    set skews {}
    set decisions {}
    # The latch ahead of the retiming flop is read, so the deck ends before the flop takes the decision.
    set read_at [ck_time [expr {$det_cycle + 0.9}]]
    foreach skew $det_skews {
        set name [expr {$skew < 0 ? "m[expr {-$skew}]" : "p$skew"}]
        set ref_edges [rises $table v(ref$name) $half]
        set fb_edges [rises $table v(fb$name) $half]
        set pairs [measure::match $ref_edges $fb_edges $tck]
        lappend skews [lindex [measure::delays $pairs] $det_cycle]
        set early [lindex [measure::column $table v(xdet$name.q)] [lsearch -bisect -real $times $read_at]]
        lappend decisions [expr {$early > $half}]
    }
    dict set fit t_ap [expr {-[flip_skew $skews $decisions]}]
    dict set fit t_launch [model::launch_delay $fit]

    # CHECKS AGAINST THE BLOCKS BENCH
    # The model's open loop at counts 0 and 4 against the transistor open loops.
    set closure0 [expr {[model::open_loop_error $fit 0 $tck] - [dict get $blocks path_error]}]
    set closure4 [expr {[model::open_loop_error $fit 4 $tck] - [dict get $blocks path4_error]}]

    # PARAMETER FILE
    set corner $::env(SIGNOFF_CORNER)
    set params [file join $spice::folder params_$corner.inc]
    set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set folder [file normalize $spice::folder]
    set root [file normalize $spice::root]
    if {[string first $root/ $folder] == 0} {
        set folder [string range $folder [string length $root/] end]
    }
    set bench [file tail [file dirname $spice::folder]]
    model::write_params $params $fit "Generated by scripts/model_fit.tcl in the $bench bench at $corner, run folder $folder, $stamp, from schematic decks"

    return [dict create params $params fit $fit figures [list \
        model_t_rx_ps [dict get $fit t_rx] \
        model_t_rx_r_ps [dict get $fit t_rx_r] \
        model_t_buf_ps [dict get $fit t_buf] \
        model_t_buf_r_ps $buf_r \
        model_t_entry_ps [dict get $fit t_entry] \
        model_entry_check_ps $entry \
        model_t_sum_ps [dict get $fit t_sum] \
        model_t_mux_ps [dict get $fit t_mux] \
        model_t_f0_ps [dict get $fit t_f0] \
        model_t_lsb_ps [dict get $fit t_lsb] \
        model_fine16_sweep_ps [expr {$offset + 16 * $lsb}] \
        model_fine_min_step_ps $low \
        model_fine_max_step_ps $high \
        model_fine_residual_ps $residual \
        model_fine_range_ps [expr {[lindex $delays end] - [lindex $delays 0]}] \
        model_t_fb_ps [dict get $fit t_fb] \
        model_t_out_ps [dict get $fit t_out] \
        model_t_ap_ps [dict get $fit t_ap] \
        model_t_launch_ps [dict get $fit t_launch] \
        model_t_fixed_ps [model::fixed_delay $fit] \
        model_closure0_ps $closure0 \
        model_closure4_ps $closure4] \
        seconds [expr {max($path_s, $fine_s, $det_s)}]]
}

# The fit's figure lines, for the bench to print.
proc model_fit::print {result} {
    set lines {}
    foreach {name value} [dict get $result figures] {
        lappend lines [measure::figure $name $value [expr {[string match *_ps $name] ? 1e12 : 1}]]
    }
    lappend lines [measure::figure model_fit_run_s [dict get $result seconds]]
    return $lines
}

# MODEL RUNS
# Up to two model runs at a time, each in its own folder under the bench folder.
proc model_fit::run_all {cases} {
    variable cpu
    set running {}
    set results [dict create]
    foreach {name options} $cases {
        set dir [file join $spice::folder model_$name]
        file delete -force $dir
        dict set results $name info [model::write_run $dir $options]
    }
    set queue [dict keys $cases]
    set active {}
    while {[llength $queue] || [llength $active]} {
        while {[llength $active] < 2 && [llength $queue]} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set dir [file join $spice::folder model_$name]
            file delete -force [file join $dir done] [file join $dir times]
            exec sh -c "cd '$dir' && ngspice -b loop.cir > loop.log 2>&1; status=\$?; times > times; echo \$status > done" &
            dict set results $name started [clock milliseconds]
            lappend active $name
        }
        after 200
        foreach name $active {
            set done [file join $spice::folder model_$name done]
            if {[file exists $done] && [file size $done] > 0} {
                set active [lsearch -all -inline -not -exact $active $name]
                set channel [open $done]
                set status [string trim [read $channel]]
                close $channel
                dict set results $name seconds [expr {([clock milliseconds] - [dict get $results $name started]) / 1000.0}]
                if {$status ne "0"} {
                    error "model_fit: model run $name failed, see [file join $spice::folder model_$name loop.log]"
                }
                set channel [open [file join $spice::folder model_$name loop.log]]
                set log [read $channel]
                close $channel
                foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*simulation\(s\) aborted.*$}} {
                    if {[regexp $pattern $log line]} {
                        error "model_fit: model run $name: [string trim $line]"
                    }
                }
                dict set results $name vcd [file join $spice::folder model_$name model.vcd]
                dict set cpu model_$name [spice::read_cpu [file join $spice::folder model_$name times]]
            }
        }
    }
    return $results
}

proc model_fit::signals {vcd} {
    return [model::read_vcd $vcd {ckd replica dllclkt lock acqreq count_ld}]
}

# Lock from reset at 533 and 800 MHz, and the drift ramps at 800 MHz from lock, on the run folder's
# parameter file. Prints the figures and returns them as a dict.
proc model_fit::reset_runs {params} {
    variable tolerance
    set values [model::read_params $params]
    set unit_lsb [model::unit_lsb $values]
    set drift_start 450
    set drift_ramp 2000
    set cases [list \
        reset_533 [list params $params tck [expr {1 / 533e6}] cycles 500 mode powerup unit_lsb $unit_lsb] \
        reset_800 [list params $params tck 1.25e-9 cycles 500 mode powerup unit_lsb $unit_lsb] \
        drift_up [list params $params tck 1.25e-9 cycles [expr {$drift_start + $drift_ramp + 150}] mode powerup \
            unit_lsb $unit_lsb drift [list direction up start $drift_start ramp $drift_ramp]] \
        drift_down [list params $params tck 1.25e-9 cycles [expr {$drift_start + $drift_ramp + 150}] mode powerup \
            unit_lsb $unit_lsb drift [list direction down start $drift_start ramp $drift_ramp]]]
    set results [run_all $cases]
    set figures [dict create]
    dict set figures model_unit_lsb $unit_lsb

    foreach frequency {533 800} {
        set result [dict get $results reset_$frequency]
        set info [dict get $result info]
        set signals [signals [dict get $result vcd]]
        lassign [model::cycles $signals [dict get $info tck] [dict get $info release]] ck errors delays
        dict set figures model_lock_${frequency}_cycles [model::lock_cycles $errors $tolerance]
        dict set figures model_reset_${frequency}_acquisitions [llength [model::rises [dict get $signals acqreq]]]
        dict set figures model_reset_${frequency}_run_s [dict get $result seconds]
    }

    set total 0
    foreach direction {up down} {
        set result [dict get $results drift_$direction]
        set info [dict get $result info]
        set signals [signals [dict get $result vcd]]
        set from [model::ck_time_of $info $drift_start]
        lassign [model::cycles $signals [dict get $info tck] $from] ck errors delays
        set acquisitions [llength [lmap time [model::rises [dict get $signals acqreq]] {expr {$time >= $from ? 1 : [continue]}}]]
        set handoffs [llength [lmap time [model::rises [dict get $signals count_ld]] {expr {$time >= $from ? 1 : [continue]}}]]
        set drops [llength [lmap time [model::falls [dict get $signals lock]] {expr {$time >= $from ? 1 : [continue]}}]]
        set locked_at_start [expr {[model::level_at [dict get $signals lock] $from] eq "1"}]
        set values [measure::delays $errors]
        set missing [llength [lsearch -all -exact $values missing]]
        set worst [expr {$missing ? 999e-12 : [measure::worst $values]}]
        set outside [llength [lmap value $values {expr {$value eq "missing" || abs($value) > $tolerance ? 1 : [continue]}}]]
        set held [expr {$locked_at_start && $drops == 0 && $acquisitions == 0}]
        incr total $acquisitions
        dict set figures model_drift_${direction}_reacquisitions $acquisitions
        dict set figures model_drift_${direction}_handoffs $handoffs
        dict set figures model_drift_${direction}_lock_drops $drops
        dict set figures model_drift_${direction}_held $held
        dict set figures model_drift_${direction}_worst_error_ps [expr {$worst * 1e12}]
        dict set figures model_drift_${direction}_cycles_outside $outside
        dict set figures model_drift_${direction}_run_s [dict get $result seconds]
    }
    dict set figures model_drift_reacquisitions $total
    dict for {name value} $figures {
        puts [measure::figure $name $value]
    }
    return $figures
}

# The model on the transistor loop's stimulus: stimulus holds preset_count, preroll, tck and cycles,
# and unit_lsb where the loop's logic was compiled with its own (code 16 and the preset error follow
# from the count). delay_pairs are the loop's {ck_edge delay} for its run cycles. Prints model_dev_ps
# and returns it in seconds.
proc model_fit::compare {params stimulus delay_pairs} {
    foreach key {preset_count preroll tck cycles} {
        if {![dict exists $stimulus $key]} {
            error "model_fit: compare: the stimulus has no $key"
        }
    }
    set values [model::read_params $params]
    set unit_lsb [expr {[dict exists $stimulus unit_lsb] ? [dict get $stimulus unit_lsb] : [model::unit_lsb $values]}]
    set options [list params $params mode acquire unit_lsb $unit_lsb \
        preset_count [dict get $stimulus preset_count] preroll [dict get $stimulus preroll] \
        tck [dict get $stimulus tck] cycles [dict get $stimulus cycles]]
    set result [dict get [run_all [list compare $options]] compare]
    set info [dict get $result info]
    set signals [signals [dict get $result vcd]]
    set first [measure::Number [lindex $delay_pairs 0 0] compare]
    set last [measure::Number [lindex $delay_pairs end 0] compare]
    lassign [model::cycles $signals [dict get $info tck] [expr {$first - [dict get $info tck] / 4}]] ck errors delays
    set delays [lmap pair $delays {expr {[lindex $pair 0] < $last + [dict get $info tck] / 4 ? $pair : [continue]}}]
    puts [measure::figure model_preset_count [dict get $stimulus preset_count]]

    # A cycle with an output edge in one run only fails the row as 999. The worst difference over the
    # cycles that both runs have is printed beside it to show how far the rest agrees.
    if {[catch {deviation $delay_pairs $delays [dict get $info tck]} dev]} {
        if {![string match "*in one run only*" $dev]} {
            error $dev
        }
        puts $dev
        set shared {}
        set partners {}
        foreach pair $delay_pairs partner $delays {
            if {[lindex $pair 1] ne "missing" && [lindex $partner 1] ne "missing"} {
                lappend shared $pair
                lappend partners $partner
            }
        }
        puts [measure::figure model_dev_shared_ps [deviation $shared $partners [dict get $info tck]] 1e12]
        set dev 999e-12
    }
    # The row limits the size of the worst difference; its sign (model later) is printed beside it.
    puts [measure::figure model_dev_signed_ps $dev 1e12]
    puts [measure::figure model_dev_ps [expr {abs($dev)}] 1e12]
    puts [measure::figure model_compare_run_s [dict get $result seconds]]
    return $dev
}
