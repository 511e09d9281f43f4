#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

set fs 1e-15
set ps 1e-12

# STAGE DELAYS

# Input rises every 1250 ps from 200 ps and the output follows each by 900 ps, more than half a period,
# so pairing by nearest edge would give -350 ps.
set inputs {200e-12 1450e-12 2700e-12 3950e-12}
set outputs {1100e-12 2350e-12 3600e-12 4850e-12}
expect edge_long_stage {model_fit::edge_delays $inputs $outputs test} {900e-12 900e-12 900e-12 900e-12} $fs
expect edge_short_stage {model_fit::edge_delays $inputs {240e-12 1490e-12 2740e-12 3990e-12} test} \
    {40e-12 40e-12 40e-12 40e-12} $fs
# Swapping the lists times the other gap of the cycle.
expect edge_swapped {model_fit::edge_delays {1100e-12 2350e-12 3600e-12} $inputs test} {350e-12 350e-12 350e-12} $fs
expect_error edge_missing {model_fit::edge_delays $inputs {1100e-12 2350e-12 4850e-12} test} "*no output edge follows*2.7e-09*"
expect_error edge_none_after {model_fit::edge_delays $inputs {1100e-12 2350e-12 3600e-12} test} "*no output edge follows*3.95e-09*"
expect_error edge_garbled {model_fit::edge_delays {200e-12 1.45e-9x} $outputs test} "*not a finite number*"
expect stage_mean {model_fit::stage_delay $inputs {1100e-12 2360e-12 3620e-12 4870e-12} {1e-9 2e-9} test} 915e-12 $fs
# The last input edge has no next edge to bound it.
expect stage_last_edge {model_fit::stage_delay $inputs $outputs {3.9e-9} test} 900e-12 $fs
expect_error stage_late_output {model_fit::stage_delay $inputs {1500e-12} {0} test} "*no output edge follows*2e-10*"
expect_error stage_no_input {model_fit::stage_delay $inputs $outputs {5e-9} test} "*no input edge after*"

# FINE LINE

# 100 ps at code 0 and 9 ps a code, with one code bent by +1 ps.
set fine {}
for {set code 0} {$code < 32} {incr code} {
    lappend fine [expr {100e-12 + 9e-12 * $code + ($code == 20 ? 1e-12 : 0)}]
}
lassign [model_fit::fine_line $fine] offset lsb low high residual
expect fine_offset {set offset} 100.03e-12 0.05e-12
expect fine_lsb {set lsb} 9.0e-12 0.01e-12
expect fine_steps {list $low $high} {8e-12 10e-12} $fs
expect fine_residual {set residual} 1e-12 0.05e-12
expect_error fine_backwards {model_fit::fine_line [lreplace $fine 7 7 [expr {[lindex $fine 6] - 1e-12}]]} "*not monotonic, code 6*"
expect_error fine_reversed {model_fit::fine_line [lreverse $fine]} "*not monotonic*"
expect_error fine_one_code {model_fit::fine_line {100e-12}} "*at least two codes*"
expect_error fine_garbled {model_fit::fine_line [lreplace $fine 3 3 nan]} "*not a finite number*"

# DETECTOR FLIP

expect flip_middle {model_fit::flip_skew {-8e-12 -4e-12 0 4e-12 8e-12} {1 1 0 0 0}} -2e-12 $fs
expect flip_unsorted {model_fit::flip_skew {4e-12 -8e-12 8e-12 0 -4e-12} {0 1 0 1 1}} 2e-12 $fs
expect_error flip_swapped {model_fit::flip_skew {-8e-12 -4e-12 0 4e-12} {0 0 1 1}} "*sense is swapped*"
expect_error flip_twice {model_fit::flip_skew {-8e-12 -4e-12 0 4e-12} {1 0 1 0}} "*changes 3 times*"
expect_error flip_never {model_fit::flip_skew {-8e-12 -4e-12 0 4e-12} {1 1 1 1}} "*changes 0 times*"
expect_error flip_garbled {model_fit::flip_skew {-8e-12 0} {1 0.5}} "*not 0 or 1*"
expect_error flip_short {model_fit::flip_skew {-8e-12 0 4e-12} {1 0}} "*3 skews and 2 decisions*"

# DEVIATION

set transistor {{6.45e-9 310e-12} {7.7e-9 300e-12} {8.95e-9 missing} {10.2e-9 280e-12}}
set model_run {{6.45e-9 330e-12} {7.7e-9 260e-12} {8.95e-9 missing} {10.2e-9 285e-12}}
expect deviation_worst {model_fit::deviation $transistor $model_run 1.25e-9} -40e-12 $fs
expect deviation_order {model_fit::deviation $model_run $transistor 1.25e-9} 40e-12 $fs
# A model CK edge placed a few ps off still pairs.
expect deviation_edge_offset {model_fit::deviation {{6.45e-9 310e-12}} {{6.451e-9 300e-12}} 1.25e-9} -10e-12 $fs
expect_error deviation_one_missing {
    model_fit::deviation $transistor [lreplace $model_run 1 1 {7.7e-9 missing}] 1.25e-9
} "*output edge in one run only*"
expect_error deviation_no_cycle {model_fit::deviation $transistor [lrange $model_run 0 2] 1.25e-9} "*no cycle at 1.02e-08*"
expect_error deviation_extra_cycle {
    model_fit::deviation $transistor [concat $model_run {{11.45e-9 290e-12}}] 1.25e-9
} "*4 cycles against 5*"
expect_error deviation_all_missing {model_fit::deviation {{6.45e-9 missing}} {{6.45e-9 missing}} 1.25e-9} "*no cycle has an output edge*"
expect_error deviation_garbled {model_fit::deviation {{6.45e-9 31O}} $model_run 1.25e-9} "*not a finite number*"
expect_error deviation_empty {model_fit::deviation {} $model_run 1.25e-9} "*empty run*"

# VCD

set signals [model::read_vcd [file join $cases model_edges_vcd.txt] {ckd replica lock dllclkt}]
expect vcd_ck_rises {model::rises [dict get $signals ckd]} {200e-12 1450e-12 2700e-12} $fs
expect vcd_ck_falls {model::falls [dict get $signals ckd]} {825e-12 2075e-12} $fs
# The replica starts at x, so its first rise from x is not an edge.
expect vcd_replica_rises {model::rises [dict get $signals replica]} {1490e-12} $fs
expect vcd_level {list [model::level_at [dict get $signals lock] 1.4e-9] [model::level_at [dict get $signals lock] 1.6e-9]} {0 1}
lassign [model::cycles $signals 1.25e-9 0] ck errors delays
expect vcd_cycle_errors {list [measure::delays $errors] [measure::delays $delays]} {{missing 40e-12 missing} {310e-12 310e-12 missing}} $fs
expect_error vcd_missing_signal {model::read_vcd [file join $cases model_edges_vcd.txt] {ckd fb}} "*no signal fb*"
expect_error vcd_missing_file {model::read_vcd [file join $cases model_absent_vcd.txt] {ckd}} "*cannot read*"
expect_error vcd_garbled {model::read_vcd [file join $cases model_bad_garbled_vcd.txt] {ckd}} "*does not parse*"
expect_error vcd_no_timescale {model::read_vcd [file join $cases model_bad_no_timescale_vcd.txt] {ckd}} "*no timescale*"
expect_error vcd_header_only {model::read_vcd [file join $cases model_bad_header_only_vcd.txt] {ckd}} "*inside its header*"
expect_error vcd_backwards {model::read_vcd [file join $cases model_bad_backwards_vcd.txt] {ckd}} "*backwards*"

# LOCK COUNT

set errors {{1 300e-12} {2 -30e-12} {3 10e-12} {4 -24e-12} {5 20e-12}}
expect lock_third {model::lock_cycles $errors 25e-12} 3
expect lock_never {model::lock_cycles [concat $errors {{6 26e-12}}] 25e-12} 999
expect lock_missing_edge {model::lock_cycles {{1 0} {2 missing} {3 0}} 25e-12} 3
expect_error lock_garbled {model::lock_cycles {{1 0} {2 1e-1Z}} 25e-12} "*not a finite number*"

# PARAMETERS

set values [model::read_params [file join $cases model_params.inc]]
expect params_values {list [dict get $values t_rx] [dict get $values t_ap]} {150e-12 -2e-12} $fs
# t_launch = 80 + 60 - 50 ps, no centring
expect params_launch {dict get $values t_launch} 90e-12 $fs
# T_fixed = 50 + 80 + 60 + 90 + 160 + 650 ps
expect params_fixed {model::fixed_delay $values} 1090e-12 $fs
# With RX_R 10 ps slower than RX_T the replica crosses at 1080 ps, -170 ps at 800 MHz. Counts 4 and
# 5 give +246 and +350 ps, and only count 5 lies within half a unit (52 ps) of +300 ps.
expect open_loop_count0 {model::open_loop_error $values 0 1.25e-9} -170e-12 $fs
expect preset_300 {model::preset_count $values 300e-12 1.25e-9} 5
expect preset_minus_100 {model::preset_count $values -100e-12 1.25e-9} 1
expect unit_lsb {model::unit_lsb $values} 10
expect_error params_missing {model::read_params [file join $cases model_params_bad_missing.inc]} "*has no t_lsb*"
expect_error params_garbled {model::read_params [file join $cases model_params_bad_garbled.inc]} "*not a SPICE number*6S0p*"

# DRIFT CODES

expect drift_none {model::drift_codes {} 2 100} {}
set up [model::drift_codes {direction up start 10 ramp 63} 2 100]
expect drift_up_ends {list [lrange $up 0 1] [lrange $up end-1 end]} {{0 0} {75 63}}
expect drift_up_first_step {lrange $up 2 3} {13 1}
set down [model::drift_codes {direction down start 10 ramp 126} 2 200]
expect drift_down_ends {list [lrange $down 0 1] [lrange $down end-1 end]} {{0 63} {138 0}}
expect_error drift_bad_direction {model::drift_codes {direction sideways start 0 ramp 100} 2 100} "*up or down*"
expect_error drift_short_ramp {model::drift_codes {direction up start 0 ramp 10} 2 100} "*at least 63*"

# LOGIC PORTS

set extended [file join $cases model_ports_extended.sv]
set ports [model::logic::ports $extended]
expect ports_count {llength $ports} 18
expect ports_first_last {list [lindex $ports 0] [lindex $ports end]} {{input lclk 1} {output reg_rdata 8}}
set instance [model::logic::instance dll_ctrl.vvp $extended]
regexp {actrl \[([^]]*)\]\n\+ \[([^]]*)\]} $instance -> inputs outputs
expect ports_input_vector {list [llength $inputs] [lrange $inputs 0 2] [lrange $inputs end-11 end]} \
    [list 49 {lclk rstn lo} [lrepeat 12 lo]]
expect ports_output_vector {list [llength $outputs] [lindex $outputs 1] [lindex $outputs end]} {53 code4 open_reg_rdata0}
expect ports_product_logic {llength [model::logic::ports]} 18
expect start_extended {model::logic::overrides powerup 9 0 $extended} {START_MODE=0 START_LSB=0 START_COUNT=0 START_CODE=16}
expect start_extended_acquire {model::logic::overrides acquire 9 5 $extended} {START_MODE=1 START_LSB=9 START_COUNT=5 START_CODE=16}
expect_error ports_bad {model::logic::ports [file join $cases model_ports_bad.sv]} "*cannot read the port declaration \"reg_spare\"*"
expect_error ports_missing_file {model::logic::ports [file join $cases model_absent.sv]} "*cannot read*"
expect_error start_bad_mode {model::logic::overrides track 9} "*powerup or acquire*"
expect_error start_bad_lsb {model::logic::overrides powerup 40} "*1 to 31*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
