#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

set fs 1e-15
set exact 1e-9

# TABLE FROM FILE

# 800 MHz CK/CKB about 0.75 V, CK-CKB rising at 260 ps + k*1250 ps. DLLCLKT (0 to 1.8 V)
# rises 310 ps after CK and is high 500 ps of 1250 (40%). OUTP-OUTN rises 40 ps before CK.
# A table that fails to load leaves the names empty, so the cases below fail one by one
# rather than stopping the file before its count is printed.
lassign {} table time ck ckb dllclkt outp outn
if {[catch {
    set table [measure::read_table [file join $cases measure_clock.dat]]
    set time [measure::column $table time]
    set ck [measure::column $table v(ck)]
    set ckb [measure::column $table v(ckb)]
    set dllclkt [measure::column $table v(dllclkt)]
    set outp [measure::column $table v(outp)]
    set outn [measure::column $table v(outn)]
} message]} {
    fail table_load $message
}
set ck_rises {260e-12 1510e-12 2760e-12 4010e-12 5260e-12}

expect table_columns {dict keys $table} {time v(ck) v(ckb) v(dllclkt) v(outp) v(outn)}
expect table_rows {llength $time} 251
expect table_sample {list [lindex $time 22] [lindex $dllclkt 22]} {550e-12 0.54} $fs
expect table_required {dict size [measure::read_table [file join $cases measure_clock.dat] {time v(ck)}]} 6

# BAD INPUT

expect_error missing_file {measure::read_table [file join $cases measure_absent.dat]} "*cannot read*"
expect_error missing_column {measure::column $table v(dllclkb)} "*no column \"v(dllclkb)\"*"
expect_error missing_required_column {
    measure::read_table [file join $cases measure_clock.dat] {time v(fb)}
} "*no column \"v(fb)\"*"
expect_error garbled_nan {measure::read_table [file join $cases measure_bad_nan.dat]} "*line 3*\"nan\" is not a finite number"
expect_error garbled_inf {measure::read_table [file join $cases measure_bad_inf.dat]} "*\"inf\" is not a finite number"
expect_error garbled_token {measure::read_table [file join $cases measure_bad_garbled.dat]} "*\"9.0000e-0l\" is not a finite number"
expect_error ragged_row {measure::read_table [file join $cases measure_bad_ragged.dat]} "*line 3: 1 fields, header has 2"
expect_error empty_file {measure::read_table [file join $cases measure_bad_empty.dat]} "*empty file"
expect_error header_only {measure::read_table [file join $cases measure_bad_header_only.dat]} "*no data rows"
expect_error duplicate_column {measure::read_table [file join $cases measure_bad_duplicate.dat]} "*appears twice*"
expect_error no_header {measure::read_table [file join $cases measure_bad_no_header.dat]} "*not a header*"
expect_error garbled_list {measure::pp {1 2 0x10}} "*\"0x10\" is not a finite number"

# CROSSINGS

# Trapezoid 0 to 1.8 V, 100 ps rise from 100 ps, 300 ps fall from 600 ps (times in ps).
set trapezoid_t {0 100 200 600 900 1000}
set trapezoid_v {0 0 1.8 1.8 0 0}

expect trapezoid_rise {measure::crossings $trapezoid_t $trapezoid_v 0.9 rise} 150 $exact
expect trapezoid_fall {measure::crossings $trapezoid_t $trapezoid_v 0.9 fall} 750 $exact
expect trapezoid_both {measure::crossings $trapezoid_t $trapezoid_v 0.9 both} {150 750} $exact
expect trapezoid_quarter {measure::crossings $trapezoid_t $trapezoid_v 0.45 both} {125 825} $exact
expect_error bad_direction {measure::crossings $trapezoid_t $trapezoid_v 0.9 rising} "*rise, fall or both*"
expect_error times_backwards {measure::crossings {0 200 100} {0 1 0} 0.5 rise} "*backwards*"

# Ringing about 0.9 V on both edges. Without hysteresis every pass counts, with a 0.4 V
# band only the last pass of each edge does.
set ringing_t {0 100 150 200 300 600 650 700 800 1000}
set ringing_v {0 0 1.0 0.8 1.8 1.8 0.8 1.0 0 0}

expect ringing_rise_raw {measure::crossings $ringing_t $ringing_v 0.9 rise} {145 210 675} $exact
expect ringing_fall_raw {measure::crossings $ringing_t $ringing_v 0.9 fall} {175 645 710} $exact
expect ringing_rise_hysteresis {measure::crossings $ringing_t $ringing_v 0.9 rise 0.4} 210 $exact
expect ringing_fall_hysteresis {measure::crossings $ringing_t $ringing_v 0.9 fall 0.4} 710 $exact
expect start_inside_band {measure::crossings {0 100 200} {0.85 1.8 0} 0.9 both 0.4} 150 $exact

expect ck_diff_rise {measure::diff_crossings $time $ck $ckb rise} $ck_rises $fs
expect ck_diff_fall {measure::diff_crossings $time $ck $ckb fall} {885e-12 2135e-12 3385e-12 4635e-12 5885e-12} $fs
expect ck_diff_swapped {measure::diff_crossings $time $ckb $ck fall} $ck_rises $fs
expect dllclkt_rise {measure::crossings $time $dllclkt 0.9 rise} {570e-12 1820e-12 3070e-12 4320e-12 5570e-12} $fs

# DELAY AND ERROR

expect output_delay_positive {
    measure::delays [measure::ck_output_delays $time $ck $ckb $dllclkt 1.8 1.25e-9]
} {310e-12 310e-12 310e-12 310e-12 310e-12} $fs
expect output_delay_reference {
    lmap pair [measure::ck_output_delays $time $ck $ckb $dllclkt 1.8 1.25e-9] {lindex $pair 0}
} $ck_rises $fs
expect replica_error_negative {
    measure::delays [measure::ck_replica_errors $time $ck $ckb $outp $outn 1.25e-9]
} {-40e-12 -40e-12 -40e-12 -40e-12 -40e-12} $fs

expect match_missing {measure::match {0 1000 2000 3000} {1100 1900 2400 3050} 1000} \
    {{0 missing} {1000 100} {2000 -100} {3000 50}} $exact
expect missing_list {measure::missing [measure::match {0 1000 2000 3000} {1100 1900 2400 3050} 1000]} 0
expect match_nearest_early {measure::match 1000 {900 1300} 1000} {{1000 -100}} $exact
expect match_nearest_late {measure::match 1000 {700 1100} 1000} {{1000 100}} $exact
expect match_tie_earlier {measure::match 1000 {900 1100} 1000} {{1000 -100}} $exact
expect match_half_period_late {measure::match 1000 {1490 1510} 1000} {{1000 490}} $exact
expect match_half_period_early {measure::match 1000 {490 510} 1000} {{1000 -490}} $exact
expect match_beyond_half_period {measure::match 1000 {400 1600} 1000} {{1000 missing}}
expect match_no_edges {measure::match {0 1000} {} 1000} {{0 missing} {1000 missing}}
expect_error match_zero_period {measure::match {0 1000} {10 1010} 0} "*period must be positive"

# DELAYS FROM THEIR OWN EDGES

# Causes every 1000 (a 1 GHz period in ps). A 1500 delay is longer than the period, so the first
# effect after a later cause belongs to the cause before it.
set causes {0 1000 2000 3000 4000}
expect caused_above_period {measure::caused_delays $causes {1500 2500 3500 4500} 2000 5000} \
    {1500 1500 1500 1500} $exact
expect caused_twice_ss_hot_replica {measure::caused_delays {0 1250 2500 3750} {1842 3092 4342} 2500 5000} \
    {1842 1842 1842} $exact
expect caused_below_period {measure::caused_delays $causes {300 1300 2300 3300 4300} 2000 5000} \
    {300 300 300 300 300} $exact
expect caused_startup_dropped {measure::caused_delays $causes {-200 300 1300 2300} 2000 3500} \
    {300 300 300} $exact
expect caused_rising_delays {measure::caused_delays $causes {1400 2500 3600} 2000 4000} \
    {1400 1500 1600} $exact
expect caused_falling_delays {measure::caused_delays $causes {1600 2500 3400} 2000 4000} \
    {1600 1500 1400} $exact
expect caused_swapped_signals {measure::caused_delays {300 1300 2300} {0 1000 2000 3000} 2000 3500} \
    {700 700 700} $exact
expect_error caused_missing_last {measure::caused_delays $causes {1500 2500 3500} 2000 9000} \
    "*no effect within 2000 of the cause at 3000"
expect_error caused_missing_middle {measure::caused_delays $causes {1500 3500 4500 5500} 2000 9000} \
    "*cause at 1000 has no effect within 2000*"
expect_error caused_extra_edge {measure::caused_delays $causes {300 1300 1900 2300 3300 4300} 2000 9000} \
    "*edge at 1900 comes before its cause at 2000*"
expect_error caused_extra_edge_late {measure::caused_delays $causes {1500 2500 2700 3500 4500} 2000 9000} \
    "*jumps at the cause at 2000*"
expect_error caused_beyond_limit {measure::caused_delays {0 1000} {2500 3500} 2000 5000} \
    "*cause at 0 has no effect within 2000*"
expect_error caused_none {measure::caused_delays {0 1000} {} 2000 9000} "*no effect within 2000 of the cause at 0"
expect_error caused_garbled {measure::caused_delays {0 1000} {300 nan} 2000} "*\"nan\" is not a finite number"

# From the table: DLLCLKT follows each CK rise by 310 ps, OUTP-OUTN leads it by 40 ps, so the first
# OUTP-OUTN rise after the first CK rise is 1210 ps later.
expect caused_from_table {
    measure::caused_delays [measure::diff_crossings $time $ck $ckb rise] [measure::crossings $time $dllclkt 0.9 rise] 2.5e-9
} {310e-12 310e-12 310e-12 310e-12 310e-12} $fs
expect caused_from_table_late {
    measure::caused_delays [measure::diff_crossings $time $ck $ckb rise] [measure::diff_crossings $time $outp $outn rise] \
        2.5e-9 [lindex $time end]
} {1210e-12 1210e-12 1210e-12 1210e-12} $fs

# DUTY CYCLE

expect duty_forty {measure::duty $time $dllclkt 0.9} {cycles {40 40 40 40} mean 40} 1e-6
expect duty_unequal {
    measure::duty {0 95 105 395 405 1095 1105 1595 1605 2095 2105 2200} {0 0 1 1 0 0 1 1 0 0 1 1} 0.5
} {cycles {30 50} mean 40} $exact
expect_error duty_one_rise {measure::duty $trapezoid_t $trapezoid_v 0.9} "*no complete cycle*"

# DLLCLKT rises at 570 ps + k*1250 ps, so a start at 2 ns drops the first two cycles.
expect duties_forty {measure::duties $time $dllclkt 0.9 0} {40 40 40 40} 1e-6
expect duties_from {measure::duties $time $dllclkt 0.9 2e-9} {40 40} 1e-6
expect duties_from_rise {measure::duties $time $dllclkt 0.9 1.82e-9} {40 40 40} 1e-6
expect duties_inverted {measure::duties $time [lmap v $dllclkt {expr {1.8 - $v}}] 0.9 0} {60 60 60 60} 1e-6
set skewed_t {0 95 105 395 405 1095 1105 1595 1605 2095 2105 2200}
set skewed_v {0 0 1 1 0 0 1 1 0 0 1 1}
expect duties_unequal {measure::duties $skewed_t $skewed_v 0.5 0} {30 50} $exact
expect_error duties_after_last {measure::duties $time $dllclkt 0.9 5e-9} "*no whole cycle*"
expect_error duties_flat {measure::duties {0 1 2} {1.8 1.8 1.8} 0.9 0} "*no whole cycle*"
expect_error duties_missing_start {measure::duties $time $dllclkt 0.9 missing} "*an edge is missing"
expect_error duties_garbled {measure::duties $skewed_t [lreplace $skewed_v 3 3 1,0] 0.5 0} "*not a finite number"

expect worst_duty_high_last {measure::worst_duty {48 53}} 53 $exact
expect worst_duty_high_first {measure::worst_duty {53 48}} 53 $exact
expect worst_duty_low_last {measure::worst_duty {52.5 46.5}} 46.5 $exact
expect worst_duty_low_first {measure::worst_duty {46.5 52.5}} 46.5 $exact
expect worst_duty_tie {measure::worst_duty {47 53}} 47 $exact
expect_error worst_duty_empty {measure::worst_duty {}} "*empty list"
expect_error worst_duty_missing {measure::worst_duty {49 missing}} "*an edge is missing"
expect_error worst_duty_garbled {measure::worst_duty {49 nan}} "*not a finite number"
expect_error worst_duty_over_hundred {measure::worst_duty {48 120}} "*not a duty*"

# STATISTICS

expect pp_max_first {measure::pp {4 -2 1}} 6 $exact
expect pp_min_first {measure::pp {-2 1 4}} 6 $exact
expect worst_negative_last {measure::worst {3 -7}} -7 $exact
expect worst_negative_first {measure::worst {-7 3}} -7 $exact
expect worst_positive_last {measure::worst {-3 7}} 7 $exact
expect worst_positive_first {measure::worst {7 -3}} 7 $exact
expect mean_known {measure::mean {1 2 6}} 3 $exact
expect_error mean_empty {measure::mean {}} "*empty list"
expect_error pp_missing_edge {measure::pp {1 missing 3}} "*an edge is missing"

# LOCK

expect lock_dips_out {measure::lock_index {40 30 10 -5 30 20 -10 5} 25} 5
expect lock_never {measure::lock_index {10 30} 25} -1
expect lock_from_start {measure::lock_index {10 -20 0} 25} 0
expect lock_at_tolerance {measure::lock_index {30 25 -25} 25} 1
expect lock_missing_edge {measure::lock_index {missing 10 missing 5} 25} 3
expect_error lock_empty {measure::lock_index {} 25} "*empty list"
expect_error lock_garbled {measure::lock_index {30 nan 10} 25} "*\"nan\" is not a finite number"

set ck_edges {0 1250 2500 3750 5000 6250}
expect coarse_lock_known {measure::coarse_lock $ck_edges {300 200 40 10 -5 8} 625 75} 1.5 $exact
expect coarse_lock_dip {measure::coarse_lock $ck_edges {300 50 100 20 -10 5} 625 75} 2.5 $exact
expect coarse_lock_before_start {measure::coarse_lock $ck_edges {10 10 10 10 10 10} 625 75} 0.5 $exact
expect coarse_lock_never {measure::coarse_lock $ck_edges {300 200 100 90 80 100} 625 75} -1
expect_error coarse_lock_lengths {measure::coarse_lock $ck_edges {300 10} 625 75} "*6 CK edges but 2 errors"

# From the CK edge that opened the window the figure is a whole number of cycles.
expect window_edge_early {measure::window_edge $ck_edges {1300 3800}} 1250 $exact
expect window_edge_late {measure::window_edge $ck_edges {2490 3800}} 1250 $exact
expect window_edge_on_edge {measure::window_edge $ck_edges {2500}} 1250 $exact
expect_error window_edge_never {measure::window_edge $ck_edges {}} "*WIN never rises"
expect_error window_edge_too_soon {measure::window_edge $ck_edges {-10}} "*before the first CK edge"
expect coarse_lock_from_window {
    measure::coarse_lock $ck_edges {300 200 100 20 -5 8} [measure::window_edge $ck_edges {1400}] 75
} 2 $exact
expect coarse_lock_window_against_mux {
    set errors {300 300 200 20 -5 8}
    list [measure::coarse_lock $ck_edges $errors [measure::window_edge $ck_edges {2700}] 75] \
        [measure::coarse_lock $ck_edges $errors 937.5 75]
} {1 2.25} $exact

set errors {300 100 20 -10 10 0}
expect static_error_known {measure::static_error $errors 25} 5 $exact
expect jitter_known {measure::jitter_pp $errors {500 400 312 305 318 309} 25} 13 $exact
expect_error static_error_never {measure::static_error {300 100} 25} "*never stays within tolerance"
expect_error jitter_missing_edge {measure::jitter_pp $errors {500 400 312 missing 318 309} 25} "*an edge is missing"

# OPEN-LOOP COUNT

# Delays of 1330 and 1750 ps at counts 0 and 4 with a 100 ps unit: count 1 gives 1450, so 2500 ps
# (800 MHz) needs 11.5 and 3752 ps (533 MHz) needs 23.02. At 1500 ps the count lies between 0 and 1.
# REGULATOR CURVE
set currents {0 2e-4 6e-4 1e-3}
set levels {1.769 1.700 1.652 1.621}
expect interpolate_between {measure::interpolate $currents $levels 4e-4 curve} 1.676 1e-9
expect interpolate_on_point {measure::interpolate $currents $levels 6e-4 curve} 1.652 1e-9
expect interpolate_ends {list [measure::interpolate $currents $levels 0 curve] [measure::interpolate $currents $levels 1e-3 curve]} {1.769 1.621}
expect_error interpolate_beyond {measure::interpolate $currents $levels 1.2e-3 curve} "*is outside*"
expect_error interpolate_below {measure::interpolate $currents $levels -1e-6 curve} "*outside*"
expect_error interpolate_falling_abscissa {measure::interpolate {0 6e-4 2e-4 1e-3} $levels 5e-4 curve} "*does not rise*"
expect_error interpolate_garbled {measure::interpolate $currents {1.769 1.7x 1.652 1.621} 4e-4 curve} "*"
expect_error interpolate_short {measure::interpolate $currents {1.769 1.7} 4e-4 curve} "*a value each"

expect needed_800 {measure::needed_count 1330e-12 1750e-12 100e-12 1.25e-9} 11.5 1e-9
expect needed_533 {measure::needed_count 1330e-12 1750e-12 100e-12 1.876e-9} 5.26 1e-9
expect needed_below_one {measure::needed_count 1330e-12 1750e-12 100e-12 1.4e-9} 0.5833333333 1e-9
expect needed_on_period {measure::needed_count 1250e-12 1750e-12 100e-12 1.25e-9} 0 1e-9
expect needed_beyond_line {measure::needed_count 400e-12 800e-12 10e-12 1.25e-9} 49 1e-9
expect_error needed_zero_unit {measure::needed_count 1330e-12 1750e-12 0 1.25e-9} "*must be positive"
expect_error needed_missing {measure::needed_count missing 1750e-12 100e-12 1.25e-9} "*an edge is missing"

# FINE CODES

# With a 10 ps LSB an error of +43 ps at code 16 is trimmed to code 12, and -43 ps to code 20.
expect trim_late {measure::trim_code 43e-12 10e-12} 12
expect trim_early {measure::trim_code -43e-12 10e-12} 20
expect trim_zero {measure::trim_code 0 10e-12} 16
expect trim_low_rail {measure::trim_code 200e-12 10e-12} 1
expect trim_high_rail {measure::trim_code -200e-12 10e-12} 30
expect_error trim_zero_lsb {measure::trim_code 43e-12 0} "*must be positive"
expect_error trim_missing {measure::trim_code missing 10e-12} "*an edge is missing"
expect_error trim_garbled {measure::trim_code 4x3e-12 10e-12} "*not a finite number"

# Code 15 (01111) steps to 16 (10000) at sample 3, where every bit is halfway and would read 31.
set times {0 1 2 3 4 5 6}
set step [list {1.8 1.8 1.8 0.9 0 0 0} {1.8 1.8 1.8 0.9 0 0 0} {1.8 1.8 1.8 0.9 0 0 0} \
    {1.8 1.8 1.8 0.9 0 0 0} {0 0 0 0.9 1.8 1.8 1.8}]
set back [lmap bit $step {lreverse $bit}]
expect codes_up {measure::codes $times $step 1.8 0 6} {15 16}
expect codes_down {measure::codes $times $back 1.8 0 6} {15 16}
expect codes_before_step {measure::codes $times $step 1.8 0 2.5} 15
expect codes_after_step {measure::codes $times $step 1.8 3.5 6} 16
expect codes_one_bit {measure::codes {0 1 2} {{0 1.8 1.75}} 1.8 0 2} {0 1}
expect_error codes_only_halfway {measure::codes $times $step 1.8 2.5 3.5} "*no settled code*"
expect_error codes_no_bits {measure::codes $times {} 1.8 0 6} "*no bits"
expect_error codes_short_bit {measure::codes $times [lreplace $step 2 2 {1.8 1.8}] 1.8 0 6} "*a bit has 2 values"
expect_error codes_missing {measure::codes $times [lreplace $step 0 0 {1.8 missing 1.8 0.9 0 0 0}] 1.8 0 6} \
    "*an edge is missing"
expect_error codes_garbled {measure::codes $times [lreplace $step 4 4 {0 0 0 0.9 1.8 nan 1.8}] 1.8 0 6} \
    "*not a finite number"
expect_error codes_empty_span {measure::codes $times $step 1.8 6 0} "*must be positive"

# CODE POSITIONS AND REVERSALS

# The same step with a count bit worth 6 that rises with it: 15 then 16 + 6.
set count_bit {0 0 0 0.9 1.8 1.8 1.8}
expect positions_step {measure::positions $times [concat $step [list $count_bit]] {1 2 4 8 16 6} 1.8 0} \
    {{0 15} {4 22}} $exact
expect positions_down {measure::positions $times [concat $back [list [lreverse $count_bit]]] {1 2 4 8 16 6} 1.8 0} \
    {{0 22} {4 15}} $exact
expect positions_from {measure::positions $times [concat $step [list $count_bit]] {1 2 4 8 16 6} 1.8 1.5} \
    {{2 15} {4 22}} $exact
expect positions_after_step {measure::positions $times [concat $step [list $count_bit]] {1 2 4 8 16 6} 1.8 5} \
    {{5 22}} $exact
expect_error positions_halfway {measure::positions {0 1} {{0.9 0.9}} 1 1.8 0} "*no settled sample*"
expect_error positions_weights {measure::positions $times $step {1 2 4 8} 1.8 0} "*5 columns but 4 weights"
expect_error positions_short {measure::positions $times [lreplace $step 1 1 {0 1.8}] {1 2 4 8 16} 1.8 0} \
    "*a column has 2 values"
expect_error positions_garbled {measure::positions $times [lreplace $step 4 4 {0 0 0 0.9 1.8 inf 1.8}] {1 2 4 8 16} 1.8 0} \
    "*not a finite number"
expect_error positions_missing_from {measure::positions $times $step {1 2 4 8 16} 1.8 missing} "*an edge is missing"

expect reversals_walk {measure::reversals {22 23 24 25}} {}
expect reversals_walk_down {measure::reversals {25 24 23 22}} {}
expect reversals_dither {measure::reversals {22 23 22 23}} {2 3}
expect reversals_dither_down {measure::reversals {23 22 23 22}} {2 3}
expect reversals_after_walk {measure::reversals {20 21 22 23 22 23 22}} {4 5 6}
expect reversals_equal_neighbours {measure::reversals {22 23 23 22}} 3
expect reversals_one {measure::reversals 22} {}
expect_error reversals_empty {measure::reversals {}} "*empty list"
expect_error reversals_garbled {measure::reversals {22 2x 22}} "*not a finite number"

# OUTPUT

expect figure_scaled {measure::figure static_error_ps -4e-11 1e12} {static_error_ps = -40}
expect_error figure_bad_name {measure::figure "lock cycle" 3} "*bad name*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
