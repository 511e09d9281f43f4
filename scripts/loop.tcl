set loop_cycles 40
# CK cycles run at the preset codes, with the divider and the logic in reset, before the run's first
# cycle. The initial error is the last of them, once the start-up edges have passed.
set preroll 5
if {[info exists ::env(LOOP_CYCLES)] && $::env(LOOP_CYCLES) ne ""} {
    # shorter runs while tuning the acquisition; rows are judged on 40
    set loop_cycles $::env(LOOP_CYCLES)
    if {![string is integer -strict $loop_cycles] || $loop_cycles < 10} {
        error "loop: LOOP_CYCLES must be a whole number of at least 10, not $loop_cycles"
    }
}

# PRESET COUNT
# The open loops give the error at fine code 16 at counts 0, 4 and 5. Above count 0 each unit moves it by
# one backward unit delay from the count-4 or count-5 figure, whichever shares the count's parity,
# because an odd count enters the line on the falling edge and the even counts alone miss it by up to
# most of a unit. The error is taken modulo the clock period. The smallest count that lands within half a
# unit of the preset is taken, to keep the line short.
proc preset_error {blocks count tck} {
    if {$count == 0} {
        set error [dict get $blocks path_error]
    } elseif {$count % 2} {
        set error [expr {[dict get $blocks path5_error] + ($count - 5) * [dict get $blocks bwd]}]
    } else {
        set error [expr {[dict get $blocks path4_error] + ($count - 4) * [dict get $blocks bwd]}]
    }
    return [expr {$error - $tck * round($error / $tck)}]
}

proc preset_count {blocks preset tck} {
    set unit [dict get $blocks bwd]
    set best -1
    set best_miss Inf
    for {set count 0} {$count <= 31} {incr count} {
        set miss [expr {abs([preset_error $blocks $count $tck] - $preset)}]
        if {$miss <= $unit / 2} {
            return $count
        }
        if {$miss < $best_miss} {
            set best $count
            set best_miss $miss
        }
    }
    return $best
}

# CONTROL LOGIC BUILD
# The parameters and the d_cosim vectors in benches/loop.sp follow dll_ctrl's own declarations. Each
# deck gets its own image, named in its LOGIC field.
proc compile_logic {name overrides} {
    set flags {}
    foreach override $overrides {
        lappend flags -P dll_ctrl.$override
    }
    exec iverilog -g2012 -o [file join $spice::folder $name.vvp] {*}$flags [file join $spice::root rtl dll_ctrl.sv]
    return $name.vvp
}

# RUN CYCLES
# CK-to-replica errors and CK-to-output delays, one pair a CK edge, over the pre-roll and the run. A CK
# edge at the very end of the record has no replica edge yet and is not one of the run's cycles.
proc run_pairs {deck table cycles} {
    global vdd tck
    set times [measure::column $table time]
    set ck [measure::column $table v(ck)]
    set ckb [measure::column $table v(ckb)]
    set ck_edges [measure::diff_crossings $times $ck $ckb rise 0.05]
    set error_pairs [measure::ck_replica_errors $times $ck $ckb \
        [measure::column $table v(xdll.repp)] [measure::column $table v(xdll.repn)] $tck 0.05]
    set delay_pairs [measure::ck_output_delays $times $ck $ckb [measure::column $table v(dllclkt)] $vdd $tck 0.1]
    if {[llength $error_pairs] != [llength $ck_edges] || [llength $delay_pairs] != [llength $ck_edges]} {
        error "$deck: the error and delay lists do not follow the CK edges one for one"
    }
    if {[llength $ck_edges] < $cycles || [llength $ck_edges] > $cycles + 1} {
        error "$deck: [llength $ck_edges] CK edges, not $cycles"
    }
    return [dict create ck_edges [lrange $ck_edges 0 $cycles-1] error_pairs [lrange $error_pairs 0 $cycles-1] \
        delay_pairs [lrange $delay_pairs 0 $cycles-1]]
}

# TRACK DITHER
# The dither run starts in TRACK and runs 44 cycles after the pre-roll, so its first tick comes on cycle
# 8 and its fifth on cycle 40, a few cycles before the end. Five moves give two reversals from a start
# up to two LSBs from the nearer of the two dither codes. The four cycles beyond the 40-cycle deck are
# what the loop bench's wall time pays for it.
set dither_cycles 44

# The start is the count nearest the need and the code that trims its error at code 16 to zero. The
# window reads a count within about half a count of the need, so at a need near a half count the run
# may dither one count away from the 40-cycle deck, at a code as good. Where the code would leave 1 to
# 30, the count on the need's other side is taken if it trims closer.
proc dither_start {blocks unit_lsb} {
    global tck preroll dither_cycles corner
    set lsb [expr {[dict get $blocks fine_range] / 31.0}]
    set need [measure::needed_count [dict get $blocks path_delay] [dict get $blocks path4_delay] \
        [dict get $blocks bwd] $tck]
    set nearest [expr {max(0, min(31, round($need)))}]
    set other [expr {max(0, min(31, $nearest + ($need < $nearest ? -1 : 1)))}]
    set best_miss Inf
    foreach trial [list $nearest $other] {
        set error [preset_error $blocks $trial $tck]
        set trial_code [measure::trim_code $error $lsb]
        set miss [expr {abs($error + ($trial_code - 16) * $lsb)}]
        if {$miss < $best_miss - $lsb / 2} {
            lassign [list $trial $trial_code $miss] count code best_miss
        }
    }

    set logic [compile_logic dither_ctrl [list START_MODE=2 START_LSB=$unit_lsb START_COUNT=$count START_CODE=$code]]
    set fields [dict create CORNER $corner TCK [format %.6g $tck] PREROLL $preroll CYCLES $dither_cycles \
        COUNT $count VREG [format %.6f [dict get $blocks vreg_loop]] NAME dither LOGIC $logic]
    spice::start dither loop.sp $fields
    return [dict create count $count code $code need $need]
}

# DLLCLKT DUTY
# Cycles that start at a DLLCLKT rise from FROM on, each up to the next rise.
proc output_duties {table from} {
    global vdd
    return [measure::duties [measure::column $table time] [measure::column $table v(dllclkt)] \
        [expr {$vdd / 2}] $from 0.1]
}

proc dither_figures {start seconds unit_lsb} {
    global vdd preroll dither_cycles
    set counts {}
    for {set index 1} {$index <= 31} {incr index} {
        lappend counts v(t$index)
    }
    set table [measure::read_table [file join $spice::folder dither.dat] [concat \
        {time v(ck) v(ckb) v(dllclkt) v(xdll.repp) v(xdll.repn) v(c0) v(c1) v(c2) v(c3) v(c4)} $counts]]
    set pairs [run_pairs dither $table [expr {$preroll + $dither_cycles}]]
    set ck_edges [dict get $pairs ck_edges]
    set times [measure::column $table time]

    # CODE HISTORY
    # Code and count as one delay position, so a count step at a rail reads as a move, not a reversal.
    set columns [lmap index {0 1 2 3 4} {measure::column $table v(c$index)}]
    set weights {1 2 4 8 16}
    foreach name $counts {
        lappend columns [measure::column $table $name]
        lappend weights $unit_lsb
    }
    set history [measure::positions $times $columns $weights $vdd [lindex $ck_edges $preroll]]
    set turns [measure::reversals [lmap entry $history {lindex $entry 1}]]
    set tick [lindex $ck_edges [expr {$preroll + 8}]]
    set codes [measure::codes $times [lrange $columns 0 4] $vdd $tick [lindex $times end]]

    # MEASURED CYCLES
    # From the first CK edge after the first reversal took effect. A run with no reversal is measured
    # from its first tick, and its track_dither figure fails it.
    if {[llength $turns]} {
        set from [lindex $history [lindex $turns 0] 0]
    } else {
        puts "dither: no reversal, so the figures below are taken from the first tick"
        set from $tick
    }
    set first [llength [lmap edge $ck_edges {expr {$edge < $from ? 1 : [continue]}}]]
    if {$first > [llength $ck_edges] - 2} {
        puts "dither: the first reversal leaves fewer than two cycles, so the figures below are taken from the first tick"
        set first [expr {$preroll + 8}]
    }
    set errors [measure::delays [lrange [dict get $pairs error_pairs] $first end]]
    set delays [measure::delays [lrange [dict get $pairs delay_pairs] $first end]]
    set static [measure::mean $errors]
    set jitter [measure::pp $delays]
    set duties [output_duties $table [lindex $ck_edges $first]]

    puts [measure::figure dither_need_count [dict get $start need]]
    puts [measure::figure dither_start_count [dict get $start count]]
    puts [measure::figure dither_start_code [dict get $start code]]
    puts [measure::figure dither_cycles $dither_cycles]
    puts "dither: positions (count * unit_lsb + code) by time: [lmap entry $history {format %.4gns:%g \
        [expr {[lindex $entry 0] * 1e9}] [lindex $entry 1]}]"
    puts [measure::figure dither_reversals [llength $turns]]
    puts [measure::figure dither_measured_from_cycle [expr {$first - $preroll}]]
    puts [measure::figure dither_measured_cycles [llength $errors]]
    puts "dither: fine codes seen after the first tick: $codes"
    puts [measure::figure dither_codes [llength $codes]]
    puts [measure::figure dither_static_error_ps $static 1e12]
    puts [measure::figure dither_jitter_pp_ps $jitter 1e12]
    puts [measure::figure static_error_ps $static 1e12]
    puts [measure::figure det_jitter_pp_ps $jitter 1e12]
    puts "dither: DLLCLKT duty of each measured cycle, %: [lmap duty $duties {format %.2f $duty}]"
    puts [measure::figure dither_duty_pct [measure::worst_duty $duties]]
    puts [measure::figure dither_run_s $seconds]
    return $duties
}

proc run_loop {blocks preset} {
    global vdd tck loop_cycles preroll corner
    set count [preset_count $blocks [expr {$preset * 1e-12}] $tck]
    set lsb [expr {[dict get $blocks fine_range] / 31.0}]
    set unit_lsb [expr {max(1, min(31, round([dict get $blocks bwd] / $lsb)))}]
    set logic [compile_logic dll_ctrl [list START_MODE=1 START_LSB=$unit_lsb]]
    puts [measure::figure preset_count $count]
    puts [measure::figure unit_lsb_codes $unit_lsb]

    # Both decks run side by side, and both are waited for before either is read so that no ngspice is
    # left running when a figure fails.
    set dither [dither_start $blocks $unit_lsb]
    set fields [dict create CORNER $corner TCK [format %.6g $tck] PREROLL $preroll CYCLES $loop_cycles \
        COUNT $count VREG [format %.6f [dict get $blocks vreg_loop]] NAME loop LOGIC $logic]
    spice::start loop loop.sp $fields
    set loop_failed [catch {spice::finish loop} loop_run]
    set dither_failed [catch {spice::finish dither} dither_run]
    if {$loop_failed} {
        error $loop_run
    }
    if {$dither_failed} {
        error $dither_run
    }
    lassign $loop_run log seconds

    # CK-TO-REPLICA ERROR AND CK-TO-OUTPUT DELAY, CYCLE BY CYCLE
    set table [measure::read_table [file join $spice::folder loop.dat] \
        {time v(ck) v(ckb) v(dllclkt) v(dllclkb) v(xdll.repp) v(xdll.repn) v(xdll.sel) v(xdll.win) v(xdll.hold)}]
    set times [measure::column $table time]
    set pairs [run_pairs loop $table [expr {$preroll + $loop_cycles}]]
    dict with pairs {}

    # PRE-ROLL AND RUN
    # The run's cycles count from the first CK edge after the pre-roll.
    set pre_errors [measure::delays [lrange $error_pairs 0 $preroll-1]]
    set error_pairs [lrange $error_pairs $preroll end]
    set delay_pairs [lrange $delay_pairs $preroll end]
    set ck_edges [lrange $ck_edges $preroll end]
    set errors [measure::delays $error_pairs]
    set delays [measure::delays $delay_pairs]

    # ACQUISITION START
    set level [expr {$vdd / 2}]
    set sel_rises [measure::crossings $times [measure::column $table v(xdll.sel)] $level rise]
    if {[llength $sel_rises] == 0} {
        error "loop: the sequencer never started an acquisition"
    }
    set mux_switch [lindex $sel_rises 0]
    set win_rises [measure::crossings $times [measure::column $table v(xdll.win)] $level rise]
    set window_edge [measure::window_edge $ck_edges $win_rises]

    # The last pre-roll edge left the line long before the acquisition; its replica edge must be out
    # before SEL rises.
    set initial [lindex $pre_errors end]
    set before [lindex $pre_errors end-1]
    if {$initial eq "missing" || $before eq "missing"} {
        error "loop: the last pre-roll cycles have no replica edge, so the initial error is unknown"
    }
    if {[lindex $ck_edges 0] - $tck + $initial >= $mux_switch} {
        error "loop: the acquisition started before the last pre-roll edge came out"
    }
    set unit [dict get $blocks unit]
    set tolerance 25e-12
    set lock_index [measure::lock_index $errors $tolerance]

    puts [measure::figure preset_error_ps [preset_error $blocks $count $tck] 1e12]
    puts [measure::figure initial_error_ps $initial 1e12]
    puts [measure::figure preroll_step_ps [expr {$initial - $before}] 1e12]

    # COARSE RESIDUAL
    # The second held edge after the window closes, before the first SAR decision reaches the fine bank.
    set hold_falls [measure::crossings $times [measure::column $table v(xdll.hold)] $level fall]
    if {[llength $hold_falls] > 0} {
        set target [expr {[lindex $hold_falls 0] + 2 * $tck}]
        foreach pair $error_pairs {
            lassign $pair edge error
            if {abs($edge - $target) < $tck / 2 && $error ne "missing"} {
                puts [measure::figure coarse_error_ps $error 1e12]
            }
        }
    }

    # COARSE LOCK
    # Counted from the CK edge whose ICLK rise opens the window, and also from the MUX switch.
    set coarse [measure::coarse_lock $ck_edges $errors $window_edge $unit]
    set coarse_mux [measure::coarse_lock $ck_edges $errors $mux_switch $unit]
    puts [measure::figure coarse_lock_cycles [expr {$coarse < 0 ? 999 : $coarse}]]
    puts [measure::figure coarse_lock_mux_cycles [expr {$coarse_mux < 0 ? 999 : $coarse_mux}]]
    puts [measure::figure lock_cycles [expr {$lock_index < 0 ? 999 : $lock_index + 1}]]
    if {$lock_index >= 0} {
        puts [measure::figure static_error_ps [measure::static_error $errors $tolerance] 1e12]
        puts [measure::figure det_jitter_pp_ps [measure::jitter_pp $errors $delays $tolerance] 1e12]
    } else {
        # 999 fails both rows, which the TRACK run's figures printed under the same names would otherwise
        # hold alone.
        puts "loop: never locked, so static error and deterministic jitter are not measured"
        puts [measure::figure static_error_ps 999]
        puts [measure::figure det_jitter_pp_ps 999]
    }
    puts [measure::figure final_error_ps [lindex $errors end] 1e12]
    puts [measure::figure ck_to_output_ps [lindex $delays end] 1e12]

    # DLLCLKB AGAINST DLLCLKT
    # Each DLLCLKT rise must meet a DLLCLKB fall; an in-phase DLLCLKB has none within a quarter cycle.
    set t_rises [measure::crossings $times [measure::column $table v(dllclkt)] $level rise 0.1]
    set b_falls [measure::crossings $times [measure::column $table v(dllclkb)] $level fall 0.1]
    set locked_from [lindex $ck_edges [expr {max($lock_index, 0)}]]
    set locked_rises [lmap edge $t_rises {expr {$edge >= $locked_from ? $edge : [continue]}}]
    set pairs [measure::match $locked_rises $b_falls [expr {$tck / 2}]]
    if {[llength [measure::missing $pairs]] > 0} {
        puts [measure::figure dllclkb_skew_ps 999]
    } else {
        puts [measure::figure dllclkb_skew_ps [measure::worst [measure::delays $pairs]] 1e12]
    }

    # DLLCLKT DUTY OVER THE LOCKED CYCLES
    # A lock in the last two cycles leaves no whole output cycle, and counts as no lock here.
    if {$lock_index >= 0 && $lock_index < $loop_cycles - 2} {
        set locked_duties [output_duties $table $locked_from]
        puts "loop: DLLCLKT duty of each locked cycle, %: [lmap duty $locked_duties {format %.2f $duty}]"
        puts [measure::figure locked_duty_pct [measure::worst_duty $locked_duties]]
    } else {
        puts "loop: no locked output cycle, so DLLCLKT's duty over locked cycles is not measured"
        set locked_duties {}
    }

    # FINAL CODES
    set code 0
    for {set index 4} {$index >= 0} {incr index -1} {
        set code [expr {2 * $code + ([spice::value $log code$index] > $vdd / 2)}]
    }
    set final_count 0
    for {set index 1} {$index <= 31} {incr index} {
        incr final_count [expr {[spice::value $log count$index] > $vdd / 2}]
    }
    source [file join $spice::root scripts acquisition.tcl]
    acquisition::print [acquisition::times [measure::read_table [file join $spice::folder loop.dat] \
        [acquisition::columns]] $vdd [dict get $blocks vreg]]
    puts [measure::figure final_code $code]

    # POWER OVER THE LAST 8 CYCLES
    # Taken at the count the loop ends on. A run that is not locked over those cycles says so.
    set current [expr {-[spice::value $log idd_vdd] - [spice::value $log idd_vddl]}]
    puts [measure::figure power_mw [expr {$current * $vdd}] 1e3]
    puts [measure::figure final_count $final_count]
    if {$lock_index < 0 || $lock_index > $loop_cycles - 8} {
        puts "loop: power_mw is not taken over locked cycles alone (lock_cycles above [expr {$loop_cycles - 8}])"
    }

    # MODEL ON THE SAME STIMULUS
    model_fit::compare [file join $spice::folder params_$corner.inc] \
        [dict create preset_count $count preroll $preroll tck $tck cycles $loop_cycles unit_lsb $unit_lsb] \
        $delay_pairs

    # RUN COST
    puts [measure::figure loop_timepoints [spice::value $log "Transient timepoints"]]
    puts [measure::figure loop_rejected_timepoints [spice::value $log "Rejected timepoints"]]
    puts [measure::figure loop_cpu_s [spice::value $log "Transient analysis time"]]
    puts [measure::figure loop_run_s $seconds]

    set dither_duties [dither_figures $dither [lindex $dither_run 1] $unit_lsb]

    # LOOP DUTY
    # Without locked cycles in the 40-cycle deck the figure is 999, so the TRACK run cannot pass it alone.
    if {[llength $locked_duties]} {
        puts [measure::figure loop_duty_pct [measure::worst_duty [concat $locked_duties $dither_duties]]]
    } else {
        puts [measure::figure loop_duty_pct 999]
    }
}
