# Crossing corners

The locked corners pair slow transistors with hot, low supply and high passives, and fast transistors
with cold, high supply and low passives. The specification's ranges (1.71 to 1.89 V, -40 to 110 °C) also
allow the crossings below, and we ran each block's shortest bench once at each of them, outside CI.

| Crossing | Settings | Process | VDD (V) | Temperature (°C) | Res and cap |
|---|---|---|---|---|---|
| slow_cold | `--corner ss_hot --at temp=-40` | ss | 1.71 | -40 | high |
| fast_hot_low | `--corner ff_cold --at temp=110 --at vdd=1.71` | ff | 1.71 | 110 | low |
| tt_cap_high | `--corner tt_cap_high` | tt | 1.80 | 27 | high |
| tt_cap_low | `--corner tt_cap_low` | tt | 1.80 | 27 | low |

The two tt corners are kept in `crossings/dll_crossings.toml`, which includes `signoff/dll.toml` (and
through it the locked limits) and adds only these two corners, so the benches, cells and rows are the project's own.
It is outside `signoff/` because CI runs every configuration there whole. signoff needs res with cap on
this kit, and we moved res with cap, as the locked corners do. `make crossings` runs every bench at every
crossing one at a time, each into its own folder under `build/crossings/`, and `CROSSINGS` and
`CROSSING_BENCHES` narrow it. signoff exits non-zero on a missed row as well as on a failed run.

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire
loads), except the two model locks of the blocks bench, which come from the model fitted in that run.
The cells are those of commit a093802. A row verdict is what signoff printed for that run. "No row"
marks a figure that no row holds, and a stretch row gates nothing.

## Breaks

- **Blocks hold deck, slow_cold.** The blocks bench stopped in its first pass, where the hold deck runs
  the rise line at count 31 on the unloaded VREG (1.594 V), with `Error: measure bwd_8 when(WHEN) : out
  of interval`. A24 reached its ninth crossing at 6.86 ns. With the unit of the capture bench at this
  crossing (172 ps), the same edge needs about 2.75 ns more to reach A8, past the deck's end at
  7.2 periods (9.0 ns). The deck's fixed window is therefore the first thing to break here, and this run
  can't tell whether the held line also loses the clock at 1.594 V. No unit delay, line reach, replica
  delay or model lock was measured at slow_cold.
- **Held line at count 31, slow_cold.** The lineunit and linebuf benches start VREG at the level the
  lines' own current gives (1.431 V), below the 1.48 V at which the held line loses the 800 MHz clock at
  ss_hot (`line_full_count`). In lineunit the fall at A25 came 18 ps after the one at A31, so the nodes no
  longer carried a clean 800 MHz train, and A19 had no fall after it. In linebuf DLLCLKT had no rise
  after 25 ns. Both runs give no figure, so supply_ripple is not measured there.
- **Model lock from reset at 800 MHz, fast_hot_low.** lock_reset_800 prints 999 (missed), while
  533 MHz locks in 123 cycles. The blocks give a fixed delay of 1286 ps, longer than the 1250 ps period,
  so the line must hold 12.96 units (1214 ps), 36 ps short of a whole period. The model's acquisition
  loaded count 1, the binary search went to code 11, and CALIBRATE then stepped to count 2 and walked the
  code down to 1 before it asserted `cal_fail` at about 153 ns (from `model.vcd` of the run). The read
  looks wrapped by one period, because the needed run lies so close to a period. Neither the acquisition
  nor CALIBRATE can reach count 13 from there.
- **Needed count at tt_cap_low.** The blocks bench prints `needed_count` 0.83, where tt_cap_high gives
  8.82. Its count-4 open loop gives `path4_delay_ps` 3045, one period more than the count-0 delay plus
  four units (about 1795 ps), while the two CK-to-replica errors (116 and 545 ps) differ by the expected
  429 ps. The replica edges of the count-4 deck were paired with CK edges one period early, so the needed
  count, which sets the loop's preset, is wrong at this corner. The rows of the bench do not use it.
- **Fine-bank glitch, slow_cold.** fine_glitch_free is missed with `fine_glitch_ps` 12 against the 10 ps
  window. This is the ss_hot fault listed as `fine_settling`, and the LSB here is 16.2 ps.
- **Standby current.** The stretch row standby is missed at every crossing against 50 uA: 52.0 uA at
  slow_cold, 91.6 uA at fast_hot_low, 82.7 uA at tt_cap_high and 99.6 uA at tt_cap_low. At fast_hot_low
  the regulator (32.8 uA) and the replica (31.6 uA) take most of it.

The runs also printed figures that no row holds but that point at rows of the loop bench:

- The outbuf bench gives `dllclkb_skew_ps` -32.9 at slow_cold. The loop's own row dllclkb_complement
  holds the same skew to ±20 ps in the whole loop, which was not run here.
- The capture bench at slow_cold loads counts from -0.76 to +1.24 units off the count the open loop
  needs at 800 MHz (-0.64 to +1.01 at 533 MHz). The worst is the phase where the needed count is
  negative (-1.24) and count 0 is read. Every phase launched.
- The rx bench's `fb_after_ref_ps` at slow_cold (-860 ps) pairs an FB edge with the REF edge of the next
  cycle. Its same-edge figures (`rx_t_ps`, `rx_r_ps`) are sound.

## slow_cold

Run: `make crossings` with `CROSSINGS=slow_cold`, on 2026-12-21, schematic.

| Bench | Figure | Value | Row verdict |
|---|---|---|---|
| rx | rx_t_ps | 261.3 | no row |
| rx | rx_r_ps | 262.6 | no row |
| rx | rx_mismatch_ps | 1.304 | no row |
| rx | fb_after_ref_ps | -859.8 | no row |
| rx | iclk_duty_pct | 50.19 | no row |
| rx | iclk_edge_ps | 92.49 | no row |
| det | det_offset_ps | -0.7357 | det_offset met |
| det | det_wrong_decisions | 0 | det_decisions met |
| det | det_hysteresis_ps | -0.8692 | no row |
| det | det_rise_ps | 743.5 | no row |
| div | div_tcq_ps | 334.8 | no row |
| div | fwd_bwd_skew_ps | 9.285 | no row |
| div | win_high_ns | 1.323 | no row |
| div | acq_count | 2.006 | no row |
| capture | acq_unit_a_ps | 172.2 | no row |
| capture | acq_error_min_a | -0.7636 | no row |
| capture | acq_error_max_a | 1.242 | no row |
| capture | acq_unit_b_ps | 171.2 | no row |
| capture | acq_error_min_b | -0.6407 | no row |
| capture | acq_error_max_b | 1.013 | no row |
| vreg | vreg_v | 1.444 | no row |
| vreg | vreg_load_ma | 1.292 | no row |
| vreg | vreg_rejection_db | 30.7 | no row |
| sum | sum_set_ps | 153.5 | no row |
| sum | sum_rst_ps | 138.6 | no row |
| sum | sum_duty_pct | 48.8 | no row |
| sum | mux_ps | 173.8 | no row |
| sum | mux_glitch_free | 1 | no row |
| fine | fine_c0_ps | 261.8 | no row |
| fine | fine_range_ps | 501.3 | no row |
| fine | fine_lsb_ps | 16.17 | no row |
| fine | fine_skew_c31_ps | 159.9 | no row |
| fine | fine_glitch_ps | 12 | no row |
| fine | fine_glitch_free | 0 | fine_glitch_free missed |
| outbuf | outbuf_ps | 392.1 | no row |
| outbuf | split_skew_ps | -12.41 | no row |
| outbuf | dllclkb_skew_ps | -32.86 | no row |
| outbuf | dllclkt_duty_pct | 49.32 | no row |
| replica | replica_ns | 0.4867 | no row |
| replica | replica_pair_skew_ps | -23.37 | no row |
| replica | replica_swing_v | 0.4871 | no row |
| lineunit | none | run failed: `Error: measure a19_fall when(WHEN) : out of interval` | no row |
| linebuf | none | run failed: `Error: measure rise when(WHEN) : out of interval` | supply_ripple not measured |
| standby | idd_ua | 51.97 | standby missed (stretch) |
| blocks | none | run failed: `Error: measure bwd_8 when(WHEN) : out of interval` | fine_range not measured, line_reach not measured, lock_reset_533 not measured, lock_reset_800 not measured, replica_delay not measured, unit_delay not measured |

## fast_hot_low

Run: `make crossings` with `CROSSINGS=fast_hot_low`, on 2026-12-21, schematic.

| Bench | Figure | Value | Row verdict |
|---|---|---|---|
| rx | rx_t_ps | 147.2 | no row |
| rx | rx_r_ps | 154.3 | no row |
| rx | rx_mismatch_ps | 7.025 | no row |
| rx | fb_after_ref_ps | -97.99 | no row |
| rx | iclk_duty_pct | 49.53 | no row |
| rx | iclk_edge_ps | 73.19 | no row |
| det | | | not run |
| div | div_tcq_ps | 213.2 | no row |
| div | fwd_bwd_skew_ps | 8.526 | no row |
| div | win_high_ns | 1.304 | no row |
| div | acq_count | 2.024 | no row |
| capture | | | not run |
| vreg | vreg_v | 1.583 | no row |
| vreg | vreg_load_ma | 1.426 | no row |
| vreg | vreg_rejection_db | 19.94 | no row |
| sum | sum_set_ps | 90.41 | no row |
| sum | sum_rst_ps | 88.74 | no row |
| sum | sum_duty_pct | 49.87 | no row |
| sum | mux_ps | 109.2 | no row |
| sum | mux_glitch_free | 1 | no row |
| fine | fine_c0_ps | 178.7 | no row |
| fine | fine_range_ps | 206.8 | no row |
| fine | fine_lsb_ps | 6.669 | no row |
| fine | fine_skew_c31_ps | -4.746 | no row |
| fine | fine_glitch_ps | 0 | no row |
| fine | fine_glitch_free | 1 | fine_glitch_free met |
| outbuf | outbuf_ps | 280.6 | no row |
| outbuf | split_skew_ps | 12.68 | no row |
| outbuf | dllclkb_skew_ps | 13.87 | no row |
| outbuf | dllclkt_duty_pct | 51.01 | no row |
| replica | replica_ns | 0.3122 | no row |
| replica | replica_pair_skew_ps | 9.905 | no row |
| replica | replica_swing_v | 0.4804 | no row |
| lineunit | unit_fwd_ps | 100.5 | no row |
| lineunit | unit_bwd_ps | 100.2 | no row |
| lineunit | vreg_hold_v | 1.545 | no row |
| linebuf | ripple_delay_pp_ps | 17.45 | supply_ripple met |
| linebuf | vreg_v | 1.546 | no row |
| standby | idd_ua | 91.63 | standby missed (stretch) |
| blocks | vreg_v | 1.617 | no row |
| blocks | unit_ps | 93.75 | unit_delay met (stretch) |
| blocks | fine_range_ps | 208.3 | fine_range met (stretch) |
| blocks | replica_ns | 0.6136 | replica_delay met |
| blocks | line_reach_ns | 3.669 | line_reach met |
| blocks | needed_count | 12.96 | no row |
| blocks | model_lock_533_cycles | 123 | lock_reset_533 met |
| blocks | model_lock_800_cycles | 999 | lock_reset_800 missed |

## tt_cap_high

Run: `make crossings` with `CROSSINGS="tt_cap_high tt_cap_low"` and one bench at a time, on 2026-12-21,
schematic.

| Bench | Figure | Value | Row verdict |
|---|---|---|---|
| rx | rx_t_ps | 170.1 | no row |
| rx | rx_r_ps | 182.4 | no row |
| rx | rx_mismatch_ps | 12.35 | no row |
| rx | fb_after_ref_ps | 117 | no row |
| rx | iclk_duty_pct | 49.51 | no row |
| rx | iclk_edge_ps | 76.48 | no row |
| det | | | not run |
| div | div_tcq_ps | 251.6 | no row |
| div | fwd_bwd_skew_ps | 1.859 | no row |
| div | win_high_ns | 1.307 | no row |
| div | acq_count | 2.014 | no row |
| capture | | | not run |
| vreg | vreg_v | 1.597 | no row |
| vreg | vreg_load_ma | 1.385 | no row |
| vreg | vreg_rejection_db | 28.64 | no row |
| sum | sum_set_ps | 105.2 | no row |
| sum | sum_rst_ps | 99.54 | no row |
| sum | sum_duty_pct | 49.55 | no row |
| sum | mux_ps | 125.7 | no row |
| sum | mux_glitch_free | 1 | no row |
| fine | fine_c0_ps | 205.4 | no row |
| fine | fine_range_ps | 359.9 | no row |
| fine | fine_lsb_ps | 11.61 | no row |
| fine | fine_skew_c31_ps | 14.63 | no row |
| fine | fine_glitch_ps | 0 | no row |
| fine | fine_glitch_free | 1 | fine_glitch_free met |
| outbuf | outbuf_ps | 315 | no row |
| outbuf | split_skew_ps | -1.012 | no row |
| outbuf | dllclkb_skew_ps | -4.119 | no row |
| outbuf | dllclkt_duty_pct | 50.17 | no row |
| replica | replica_ns | 0.3826 | no row |
| replica | replica_pair_skew_ps | 1.616 | no row |
| replica | replica_swing_v | 0.5099 | no row |
| lineunit | unit_fwd_ps | 6.96 | no row |
| lineunit | unit_bwd_ps | 125.3 | no row |
| lineunit | vreg_hold_v | 1.561 | no row |
| linebuf | | | not run |
| standby | idd_ua | 82.69 | standby missed (stretch) |
| blocks | vreg_v | 1.725 | no row |
| blocks | unit_ps | 105.1 | unit_delay met (stretch) |
| blocks | fine_range_ps | 364.5 | fine_range met (stretch) |
| blocks | replica_ns | 0.7253 | replica_delay met |
| blocks | line_reach_ns | 4.151 | line_reach met |
| blocks | needed_count | 8.816 | no row |
| blocks | model_lock_533_cycles | 123 | lock_reset_533 met |
| blocks | model_lock_800_cycles | 124 | lock_reset_800 met |

## tt_cap_low

Run: as for tt_cap_high, on 2026-12-21, schematic.

| Bench | Figure | Value | Row verdict |
|---|---|---|---|
| rx | rx_t_ps | 156.3 | no row |
| rx | rx_r_ps | 164.7 | no row |
| rx | rx_mismatch_ps | 8.364 | no row |
| rx | fb_after_ref_ps | -52.09 | no row |
| rx | iclk_duty_pct | 49.65 | no row |
| rx | iclk_edge_ps | 71.63 | no row |
| det | | | not run |
| div | div_tcq_ps | 227 | no row |
| div | fwd_bwd_skew_ps | 5.696 | no row |
| div | win_high_ns | 1.31 | no row |
| div | acq_count | 2.018 | no row |
| capture | | | not run |
| vreg | vreg_v | 1.59 | no row |
| vreg | vreg_load_ma | 1.518 | no row |
| vreg | vreg_rejection_db | 27.8 | no row |
| sum | sum_set_ps | 96.09 | no row |
| sum | sum_rst_ps | 92.55 | no row |
| sum | sum_duty_pct | 49.72 | no row |
| sum | mux_ps | 116.7 | no row |
| sum | mux_glitch_free | 1 | no row |
| fine | fine_c0_ps | 190.2 | no row |
| fine | fine_range_ps | 227.2 | no row |
| fine | fine_lsb_ps | 7.327 | no row |
| fine | fine_skew_c31_ps | 9.571 | no row |
| fine | fine_glitch_ps | 0 | no row |
| fine | fine_glitch_free | 1 | fine_glitch_free met |
| outbuf | outbuf_ps | 290.8 | no row |
| outbuf | split_skew_ps | -0.613 | no row |
| outbuf | dllclkb_skew_ps | -2.184 | no row |
| outbuf | dllclkt_duty_pct | 50.34 | no row |
| replica | replica_ns | 0.327 | no row |
| replica | replica_pair_skew_ps | 2.739 | no row |
| replica | replica_swing_v | 0.5062 | no row |
| lineunit | | | not run |
| linebuf | | | not run |
| standby | idd_ua | 99.6 | standby missed (stretch) |
| blocks | vreg_v | 1.639 | no row |
| blocks | unit_ps | 106.6 | unit_delay met (stretch) |
| blocks | fine_range_ps | 231.5 | fine_range met (stretch) |
| blocks | replica_ns | 0.6453 | replica_delay met |
| blocks | line_reach_ns | 4.13 | line_reach met |
| blocks | needed_count | 0.8328 | no row |
| blocks | model_lock_533_cycles | 123 | lock_reset_533 met |
| blocks | model_lock_800_cycles | 124 | lock_reset_800 met |

## Run times and runs not made

Minutes of wall time from build/crossings/runs.txt, on a machine shared with other runs. "Exit 1" marks a run that missed a row or failed.

| Bench | Limit (minutes) | slow_cold | fast_hot_low | tt_cap_high | tt_cap_low |
|---|---|---|---|---|---|
| rx | 30 | 0.4 | 0.4 | 0.3 | 0.3 |
| det | 20 | 5.5 | not run | not run | not run |
| div | 30 | 0.3 | 0.2 | 0.2 | 0.2 |
| capture | 30 | 13.6 | not run | not run | not run |
| vreg | 30 | 0.1 | 0.1 | 0.1 | 0.1 |
| sum | 30 | 0.2 | 0.2 | 0.2 | 0.2 |
| fine | 20 | 4.5 (exit 1) | 3.6 | 4.2 | 3.9 |
| outbuf | 30 | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| replica | 30 | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| lineunit | 15 | 1.8 (exit 1) | 2.7 | 3.7 | not run |
| linebuf | 30 | 6.8 (exit 1) | 5.5 | not run | not run |
| standby | 5 | 0.8 | 0.6 | 0.9 | 2.2 |
| blocks | 20 | 2.2 (exit 1) | 6.4 (exit 1) | 6.3 | 8.5 |

No bench went over its limit. The runs were stopped at 06:00 to meet the reporting time, so these were not run: det at fast_hot_low, det at tt_cap_high, det at tt_cap_low, capture at fast_hot_low, capture at tt_cap_high, capture at tt_cap_low, lineunit at tt_cap_low, linebuf at tt_cap_high, linebuf at tt_cap_low. The tt_cap_low lineunit run was stopped while it ran and gave no figure.
