#!/usr/bin/env tclsh
# usage: tclsh scripts/dll_bench.tcl blocks|loop   (run by signoff, which sets SIGNOFF_*)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here model_fit.tcl]
source [file join $here stage.tcl]

set mode [lindex $argv 0]
if {$mode ni {blocks loop}} {
    puts stderr "usage: dll_bench.tcl blocks|loop"
    exit 2
}
spice::setup
# The loop bench's decks come first in the ngspice queue, then the blocks bench's (scripts/spice.tcl).
set spice::priority [expr {$mode eq "loop" ? 0 : 1}]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)

# SETTINGS FROM THE ENVIRONMENT
proc setting {name default} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return $default
    }
    set value $::env($name)
    if {![string is double -strict $value] || !($value < Inf)} {
        puts stderr "$name must be a number, not $value"
        exit 2
    }
    return $value
}

set preset_ps [setting PRESET 300]
set frequency_mhz [setting FREQ 800]
if {$frequency_mhz < 300 || $frequency_mhz > 1000} {
    puts stderr "FREQ is in MHz (533 to 800 for this DLL), not $frequency_mhz"
    exit 2
}
set tck [expr {1e-6 / $frequency_mhz}]
set tck_800 1.25e-9

# BLOCKS
# The decks run side by side, because edges in one circuit would cut the time steps of the others.
set open_cycles 7.2

# Cycles and steps a cycle of each deck. Every figure is read in the second pass, at 7.2 cycles and
# tck/200. The first pass only sets VREG, which moves by 4 mV a count at tt and 11 mV at ss_hot, while a
# mV moves the unit by 0.14 % and 0.1 %. Its lighter decks moved the level by 0.1 and 0.3 mV there. Its
# open loops are read over their last two replica edges, which follow the count-4 loop's start-up edge at
# ss_hot.
proc deck_settings {pass name} {
    global open_cycles
    if {$pass eq "second"} {
        return [list $open_cycles 200]
    }
    return [dict get {hold {7.2 100} path {5.2 100} path4 {5.2 100}} $name]
}

proc start_decks {names vreg pass} {
    global corner tck
    set prefix [expr {$pass eq "first" ? "idle_" : ""}]
    set rail [dict create VREG [format %.5f $vreg]]
    foreach name $names {
        set deck $prefix$name
        switch -- $name {
            hold {
                lassign [deck_settings $pass hold] - steps
                spice::start $deck blocks_hold.sp [dict merge $rail [dict create CORNER $corner \
                    TCK [format %.6g $tck] STEPS $steps]]
            }
            forward {spice::start forward blocks_forward.sp [dict merge [dict create CORNER $corner] $rail]}
            path - path4 - path5 {
                lassign [deck_settings $pass $name] cycles steps
                set open [format %.6g [expr {$cycles * $tck}]]
                set fields [dict create CORNER $corner TCK [format %.6g $tck] STEPS $steps \
                    COUNT [dict get {path 0 path4 4 path5 5} $name] NAME $deck OPEN $open STOP $open]
                if {$deck eq $model_fit::path_deck} {
                    dict set fields STOP [format %.6g [model_fit::ck_time $model_fit::path_stop]]
                }
                spice::start $deck blocks_open_loop.sp [dict merge $rail $fields]
            }
            fit_path {
                # The model fit runs at 800 MHz, so at another clock its path deck runs apart.
                lassign [deck_settings $pass path] cycles steps
                set fit_tck $model_fit::tck
                spice::start fit_path blocks_open_loop.sp [dict merge $rail [dict create CORNER $corner \
                    TCK [format %.6g $fit_tck] STEPS $steps COUNT 0 NAME fit_path \
                    OPEN [format %.6g [expr {$cycles * $fit_tck}]] \
                    STOP [format %.6g [model_fit::ck_time $model_fit::path_stop]]]]
            }
            fine {spice::start fine blocks_fine.sp [dict create CORNER $corner TCK [format %.6g $tck]]}
            default {error "blocks: no deck $name"}
        }
    }
}

# REGULATOR
# The follower's output falls by about 80 mV at tt from no load to count 11, and 620 pF would take
# hundreds of ns to follow it, far beyond any deck. So a first pass of the open loops and the hold deck,
# at the unloaded level, gives the count and the lines' current, and every later deck and the loop start
# VREG where the follower carries that current.
proc regulator_curve {} {
    global corner
    spice::run vreg blocks_vreg.sp [dict create CORNER $corner]
    set table [measure::read_table [file join $spice::folder vreg.dat] {i-sweep v(vreg)}]
    return [list [measure::column $table i-sweep] [measure::column $table v(vreg)]]
}

proc regulator_level {curve current} {
    lassign $curve currents levels
    return [measure::interpolate $currents $levels $current "the regulator curve"]
}

# The lines draw C·V·f, so their current at the first pass's level is scaled to the level being solved.
proc operating_level {curve current level} {
    set solved $level
    for {set step 0} {$step < 6} {incr step} {
        set solved [regulator_level $curve [expr {$current * $solved / $level}]]
    }
    return $solved
}

proc first_pass {curve} {
    global tck
    set idle [regulator_level $curve 0]
    start_decks {path path4 hold} $idle first
    lassign [spice::finish idle_hold] hold
    lassign [spice::finish idle_path] path
    lassign [spice::finish idle_path4] path4
    set bwd [expr {([spice::value $hold bwd_8] - [spice::value $hold bwd_24]) / 16.0}]
    set delay0 [open_loop_delay [blocks_table idle_path {v(ck) v(ckb) v(repp) v(repn)}] 2]
    set delay4 [open_loop_delay [blocks_table idle_path4 {v(ck) v(ckb) v(repp) v(repn)}] 2]
    set count [measure::needed_count $delay0 $delay4 $bwd $tck]
    set current0 [spice::value $path line_current]
    set per_count [expr {([spice::value $path4 line_current] - $current0) / 4.0}]
    set rail [dict create curve $curve idle $idle count $count current0 $current0 per_count $per_count]
    return [dict merge $rail [dict create level [rail_level $rail $count]]]
}

# The level where the follower carries the lines' current at a count.
proc rail_level {rail count} {
    set current [expr {[dict get $rail current0] + $count * [dict get $rail per_count]}]
    return [operating_level [dict get $rail curve] $current [dict get $rail idle]]
}

# The count that the decks at the first pass's level give, which the loop is expected to hold, and the
# level for the loop's preset there.
proc loop_level {rail blocks} {
    global tck
    dict with blocks {}
    return [rail_level $rail [measure::needed_count $path_delay $path4_delay $bwd $tck]]
}

proc blocks_table {name columns} {
    return [measure::read_table [file join $spice::folder $name.dat] [concat time $columns]]
}

proc rises {table name level} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] $level rise 0.1]
}

proc diff_rises {table plus minus} {
    return [measure::diff_crossings [measure::column $table time] [measure::column $table $plus] \
        [measure::column $table $minus] rise 0.05]
}

proc record_end {table} {
    return [lindex [measure::column $table time] end]
}

# The CK-to-replica error of an open-loop deck, the mean of its last three settled cycles.
proc open_loop_error {table} {
    global tck
    set pairs [measure::ck_replica_errors [measure::column $table time] [measure::column $table v(ck)] \
        [measure::column $table v(ckb)] [measure::column $table v(repp)] [measure::column $table v(repn)] $tck 0.05]
    set settled [lsearch -all -inline -not -exact [measure::delays $pairs] missing]
    if {[llength $settled] < 3} {
        error "blocks: an open loop gave fewer than three replica edges"
    }
    return [measure::mean [lrange $settled end-2 end]]
}

# The whole CK-to-replica delay of an open-loop deck, each replica edge timed from the CK edge that
# made it, over the last three cycles or as many as given.
proc open_loop_delay {table {cycles 3}} {
    global tck
    set delays [measure::caused_delays [diff_rises $table v(ck) v(ckb)] [diff_rises $table v(repp) v(repn)] \
        [expr {4 * $tck}] [record_end $table]]
    if {[llength $delays] < $cycles} {
        error "blocks: an open loop gave fewer than $cycles replica edges"
    }
    return [measure::mean [lrange $delays end-[expr {$cycles - 1}] end]]
}

# The delay of the fifth pair, as the deck's edges have settled by then.
proc fifth {delays what} {
    if {[llength $delays] < 5} {
        error "blocks: $what has [llength $delays] timed edges, not five"
    }
    return [lindex $delays 4]
}

proc finish_blocks {} {
    global tck vdd open_cycles
    lassign [spice::finish hold] hold hold_s
    lassign [spice::finish forward] forward forward_s
    lassign [spice::finish path] path path_s
    lassign [spice::finish path4] path4 path4_s
    lassign [spice::finish path5] path5 path5_s
    lassign [spice::finish fine] fine fine_s

    # UNITS
    set fwd [expr {([spice::value $forward fwd_12] - [spice::value $forward fwd_4]) / 8.0}]
    set bwd [expr {([spice::value $hold bwd_8] - [spice::value $hold bwd_24]) / 16.0}]
    set unit [expr {($fwd + $bwd) / 2.0}]

    # DELAYS FROM THEIR OWN EDGES
    # Line nodes swing on VREG, so they are timed 0.1 V below mid-supply.
    set line_level [expr {$vdd / 2 - 0.1}]
    set table [blocks_table hold {v(iclk) v(fulla0)}]
    set line_delays [measure::caused_delays [rises $table v(iclk) [expr {$vdd / 2}]] \
        [rises $table v(fulla0) $line_level] [expr {6 * $tck}] [record_end $table]]
    set line_full [lindex $line_delays end]

    # The count-0 deck may run on for the model fit, so its open-loop record is cut out.
    set table [spice::until [blocks_table path {v(ck) v(ckb) v(repp) v(repn) v(iclk) v(pra0) v(fout) v(fb)}] \
        [expr {$open_cycles * $tck}]]
    set count0 [fifth [measure::caused_delays [rises $table v(iclk) [expr {$vdd / 2}]] \
        [rises $table v(pra0) $line_level] $tck [record_end $table]] "the count-0 line"]
    set replica [fifth [measure::caused_delays [rises $table v(fout) [expr {$vdd / 2}]] \
        [rises $table v(fb) [expr {$vdd / 2}]] [expr {2 * $tck}] [record_end $table]] "the replica"]
    set path_error [open_loop_error $table]
    set path_delay [open_loop_delay $table]

    set table [blocks_table path4 {v(ck) v(ckb) v(repp) v(repn)}]
    set path4_error [open_loop_error $table]
    set path4_delay [open_loop_delay $table]

    # An odd count enters the line on the falling edge, which the even counts 0 and 4 never show.
    set path5_error [open_loop_error [blocks_table path5 {v(ck) v(ckb) v(repp) v(repn)}]]

    set fine_range [expr {[spice::value $fine t_fine31] - [spice::value $fine t_fine0]}]

    return [dict create unit $unit fwd $fwd bwd $bwd line_full $line_full count0 $count0 \
        fine_range $fine_range replica $replica path_error $path_error path4_error $path4_error \
        path5_error $path5_error path_delay $path_delay path4_delay $path4_delay \
        seconds [expr {max($hold_s, $forward_s, $path_s, $path4_s, $path5_s, $fine_s)}]]
}

proc print_rail {rail seconds} {
    dict with rail {}
    say [measure::figure vreg_idle_v $idle]
    say [measure::figure line_current_ua $current0 1e6]
    say [measure::figure line_current_per_count_ua $per_count 1e6]
    say [measure::figure vreg_count $count]
    say [measure::figure vreg_v $level]
    say [measure::figure blocks_total_s $seconds]
}

proc print_blocks {blocks} {
    global frequency_mhz tck tck_800
    dict with blocks {}
    say [measure::figure clock_mhz $frequency_mhz]
    say [measure::figure unit_ps $unit 1e12]
    say [measure::figure unit_fwd_ps $fwd 1e12]
    say [measure::figure unit_bwd_ps $bwd 1e12]
    say [measure::figure unit_mismatch_pct [expr {100.0 * ($fwd - $bwd) / $unit}]]
    say [measure::figure count0_ps $count0 1e12]
    say [measure::figure line_full_ns $line_full 1e9]
    say [measure::figure fine_range_ps $fine_range 1e12]
    say [measure::figure replica_ns $replica 1e9]
    say [measure::figure line_reach_ns [expr {$line_full + $replica}] 1e9]
    say [measure::figure path_error_ps $path_error 1e12]
    say [measure::figure path4_error_ps $path4_error 1e12]
    say [measure::figure path5_error_ps $path5_error 1e12]
    set parity [expr {$path5_error - $path4_error - $bwd}]
    say [measure::figure count_parity_ps [expr {$parity - $tck * round($parity / $tck)}] 1e12]
    say [measure::figure path_delay_ps $path_delay 1e12]
    say [measure::figure path4_delay_ps $path4_delay 1e12]

    # COUNT THE OPEN LOOP NEEDS
    say [measure::figure needed_count [measure::needed_count $path_delay $path4_delay $bwd $tck_800]]
    if {$frequency_mhz != 800} {
        set name needed_count_[expr {round($frequency_mhz)}]
        say [measure::figure $name [measure::needed_count $path_delay $path4_delay $bwd $tck]]
    }
    say [measure::figure blocks_run_s $seconds]
}

# CPU seconds of every deck run so far, each and in all.
proc print_cpu {decks} {
    set total 0
    dict for {name seconds} $decks {
        say [measure::figure ${name}_cpu_s $seconds]
        set total [expr {$total + $seconds}]
    }
    say [measure::figure blocks_cpu_s $total]
}

# The stage's printed lines, kept so that a bench that reads the stage prints them too.
set stage_lines {}
proc say {line} {
    lappend ::stage_lines $line
}

proc blocks_stage {} {
    global tck started
    set rail [first_pass [regulator_curve]]
    set decks {hold forward path path4 path5 fine}
    if {$tck == $model_fit::tck} {
        set model_fit::path_deck path
    } else {
        set model_fit::path_deck fit_path
        lappend decks fit_path
    }
    start_decks $decks [dict get $rail level] second
    model_fit::start
    set blocks [finish_blocks]
    dict set blocks vreg [dict get $rail level]
    dict set blocks vreg_loop [loop_level $rail $blocks]
    print_blocks $blocks
    print_rail $rail [expr {([clock milliseconds] - $started) / 1000.0}]
    say [measure::figure vreg_loop_v [dict get $blocks vreg_loop]]
    set fit [model_fit::finish $blocks]
    foreach line [model_fit::print $fit] {
        say $line
    }
    print_cpu [dict merge $spice::cpu $model_fit::cpu]
    set params [stage::Read [dict get $fit params]]
    return [dict create blocks $blocks fit $fit params $params lines $::stage_lines folder $spice::folder]
}

# SHARED STAGE
# The blocks and loop benches at a corner share one run of the stage (scripts/stage.tcl). The loop's
# model comparison reads the parameter file from its own folder, so a bench that reads the stage
# writes the file there.
set started [clock milliseconds]
set key [stage::key [stage::inputs $spice::root $spice::header $spice::netlist \
    {scripts/* benches/blocks_* benches/fit_* cells/* model/* rtl/*} [stage::settings {FREQ}]]]
lassign [stage::share [file join $spice::root build blocks_stage $key] {blocks_stage}] how stage
set blocks [dict get $stage blocks]
set fit [dict get $stage fit]
if {$how eq "read"} {
    puts "blocks: the blocks stage was read from the run in [dict get $stage folder] (key $key)"
    dict set fit params [file join $spice::folder params_$corner.inc]
    stage::Write [dict get $fit params] [dict get $stage params]
} else {
    puts "blocks: the blocks stage ran here (key $key)"
}
foreach line [dict get $stage lines] {
    puts $line
}
puts [measure::figure blocks_stage_read [expr {$how eq "read"}]]
if {$mode eq "blocks"} {
    model_fit::reset_runs [dict get $fit params]
    dict for {name seconds} $model_fit::cpu {
        puts [measure::figure ${name}_cpu_s $seconds]
    }
    exit 0
}

# LOOP
source [file join $here loop.tcl]
run_loop $blocks $preset_ps
