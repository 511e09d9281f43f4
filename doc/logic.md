# Control logic

`dll_ctrl` (`rtl/dll_ctrl.sv`) runs the DLL from LCLK, which DIV makes at CK/8. It holds the start-up sequencer, the fine trim, lock and loss-of-lock detection and the register block. Reset is asynchronous and active low. One LCLK period is a tick, so a tick is 8 CK cycles.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `lclk` | in | 1 | logic clock, CK/8 |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | detector decision, high when FB is early and the delay must grow |
| `ovf` | in | 1 | the forward run passed the end of the line (count 32) |
| `count_t` | in | 32 | capture thermometer, bit 0 is the launch flag FIRED |
| `stby` | in | 1 | standby pin, acts without LCLK |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_we` | in | 1 | register write enable |
| `acqreq` | out | 1 | acquisition request to the sequencer in DIV, one tick |
| `fine_code` | out | 5 | FINE code |
| `count_ld` | out | 1 | count load, one tick |
| `count_td` | out | 32 | count thermometer for both lines, bit 0 always high |
| `pd` | out | 1 | receiver and clock power-down, equal to `stby` |
| `lock` | out | 1 | LOCK |
| `cal_fail` | out | 1 | high in CAL_FAIL |
| `state` | out | 3 | sequencer state, STANDBY while STBY is remembered |
| `reg_rdata` | out | 8 | register read data |

The first eight inputs and the first nine outputs keep the order of the first loop, so a `d_cosim` instance that lists only those still connects. Its unlisted inputs read 0, which is the product's idle value for `stby`, `reg_addr`, `reg_wdata` and `reg_we`.

## Parameters

| Parameter | Product | Meaning |
|---|---|---|
| `START_MODE` | 0 | 0 starts in POWERUP. 1 starts in ACQUIRE with ACQREQ already high, for the transistor loop. 2 starts in TRACK at `START_COUNT` and `START_CODE`, for a noiseless dither run. |
| `START_LSB` | 0 | 0 leaves the calibration invalid. 1 to 31 presets `unit_lsb` and sets the calibration-valid flag. |
| `START_COUNT` | 0 | count out of reset in mode 2 |
| `START_CODE` | 16 | fine code out of reset in mode 2 |

Mode 2 must be given a `START_LSB` of 1 or more, because TRACK uses `unit_lsb` for its count steps.

## States

| Code | State | Action | Leaves when |
|---|---|---|---|
| 0 | POWERUP | codes held, receivers biased | 4 ticks, then TRACK if the calibration and the codes are valid, else ACQUIRE |
| 1 | ACQUIRE | code 16 applied for a tick, then ACQREQ for one tick (never while STBY is remembered), then the capture is read | Count 0 to 31 with FIRED goes to SAR. Count 32 or no launch twice gives CAL_FAIL. |
| 2 | SAR | successive approximation of the fine code from 16 in steps of 8, 4, 2 and 1, the first step one tick after the read | 4 decisions, then TRACK if the calibration is valid, else CALIBRATE |
| 3 | CALIBRATE | count stepped by one unit, second SAR, `unit_lsb` from the two codes, count and code restored. A first SAR on a rail moves the count once, and count 0 with FB late searches the next k (see Calibration). | TRACK, or CAL_FAIL on a second rail, a failed search, or `unit_lsb` outside 4 to 28 |
| 4 | TRACK | ±1 LSB a tick. At code 31 (early) or 0 (late) the count steps and the code moves by `unit_lsb`. | re-acquisition on a loss of lock or at a rail of the line |
| 5 | STANDBY | codes held | LCLK returns with STBY low, then POWERUP |
| 7 | CAL_FAIL | codes held, LOCK low | reset, a forced acquisition or enable cleared, but not a standby |

Code 6 is unused and returns to POWERUP.

### Flags

| Flag | Set | Cleared | Use |
|---|---|---|---|
| calibration valid (`cal_valid`) | CALIBRATE completes, or `START_LSB` above 0 | reset with `START_LSB` 0, CAL_FAIL | SAR goes to TRACK instead of CALIBRATE |
| codes valid (`codes_valid`) | every entry to TRACK, or reset in mode 2 | every entry to ACQUIRE, reset in modes 0 and 1 | POWERUP goes to TRACK only with both valid flags |
| hunting (`hunting`) | a re-acquisition from TRACK that counts as a loss | LOCK, forced acquisition, reset | a second such re-acquisition gives CAL_FAIL |
| settling (`settling`) | TRACK under a hold or an override | LOCK, every entry to ACQUIRE, reset | the run of equal decisions does not re-acquire |
| `failed_before` | CAL_FAIL at the previous tick | any other state at the previous tick | a standby keeps only a CAL_FAIL that is older than one tick |

### Start-up

From reset the product runs POWERUP for ticks 1 to 4 and enters ACQUIRE with code 16. ACQREQ goes out at tick 5, so the code has been applied for a whole tick and FINE has latched it before the forward run. The capture loads the line by itself from the freeze, and the logic copies the count from `count_t` at tick 6 and leaves the code at 16. The first SAR decision is taken at tick 7 and the SAR ends at tick 10. CALIBRATE takes ticks 11 to 16 and TRACK starts at tick 17. In the logic bench LOCK comes at tick 20 (160 CK cycles) at every corner and both frequencies.

The first SAR decision waits one tick after the read so that it always rests on the held line at the new count, in a calibrated part as well as an uncalibrated one. The detector's decision reaches EARLY a CK cycle after its REF rise (`doc/detector.md`), so at k = 2 the read tick sees the decision of the MUX edges, and a calibrated part that stepped on it ended its SAR at code 15 where the held line needs about 25 (loop bench at tt on fe5461f, schematic, `doc/failures.md`). A wrong first step leaves the SAR up to 8 codes off, which TRACK takes 8 ticks to walk back. The later step costs one tick in a re-acquisition and in the loop bench's `START_MODE` 1 run. In the model from a 300 ps preset at ss_hot and 800 MHz that tick takes lock past the 40-cycle run, while the transistor loop there locked in 19 cycles with the step on the read tick (CI run of 7531810), so the transistor rows have the room and the model's lead at ss_hot stays under `model_agreement`.

Note that the SAR takes four decisions on a 5-bit code, so it always ends on an odd code. The two SAR results of CALIBRATE therefore differ by an even number, and `unit_lsb` is within two codes of the true ratio t_u/t_lsb.

### Calibration

CALIBRATE steps the count toward the side where the fine code has room: down when the first SAR ended below 16, up otherwise. At count 0 it steps up and at count 31 down. The second SAR starts from 16, `unit_lsb` is the code difference in the expected direction, and the count and code are then set with a second `count_ld`. A second SAR that ends on code 1 or 31 has run out of range, so its difference means nothing and the calibration fails. A bank narrower than one unit always ends there.

Two cases need more than the one step:

- **First SAR on a rail.** The lock point at the window's count then lies at the edge of the bank or beyond it. This happens at tt at high counts, because t_u_bwd exceeds t_u_fwd by 5.9 ps a unit. CALIBRATE moves the count once toward the room (down from code 1, up from code 31), runs the SAR again and calibrates from there. At the end it returns to the window's count with the code moved by `unit_lsb`, if that code is 0 to 31, and otherwise stays one count away. A second rail gives CAL_FAIL.
- **Count 0 with FB late.** The window gives count 0 to residuals of −0.5 to +0.5 forward unit, so the lock point at count 0 can need a code below 16 while no count lies below. When the step up to count 1 fails, the room below count 0 is taken on the next k, about tCK/t_u counts up. At code 16 the logic loads counts 4, 8, 12 and so on until FB turns late after it has been early, which brackets the next k's lock point. One more probe two counts back then picks a count whose lock code lies within one unit of 16. The calibration runs there, and the loop returns to count 0 and the first SAR's code. A search that would pass count 31 gives CAL_FAIL.

We took the next k by a search in the logic because a re-acquisition cannot reach it. Every request goes out at code 16, so the window reads count 0 again. A calibration at count 1 alone does not work either, because the lock code there is below the bank at ff_cold (the bank spans 2.4 units) and at tt whenever the first code is below about 12.

Each probe count is held for two ticks, because `count_ld` must never be high on two ticks running. The stride of 4 assumes that FB stays early over more than 4 counts, which is tCK/(2·t_u_bwd) counts (4.48 at ss_hot and 800 MHz). A narrower early run would at worst skip to a later bracket, which still gives a valid pair. In the logic bench the search cases lock at tick 38 to 44 (304 to 352 CK cycles) against tick 20 without a search.

The calibration-valid flag is cleared by reset and by CAL_FAIL, and set when CALIBRATE completes. An acquisition runs CALIBRATE after its SAR only while the flag is clear, so a re-acquisition of a calibrated part goes ACQUIRE, SAR, TRACK. We chose this because the transistor loop bench (`START_MODE` 1 with a preset `START_LSB`) runs 40 CK cycles, which is five ticks. Its run starts as a re-acquisition, and with CALIBRATE (six ticks, with the count moved by a unit and back) it would end before TRACK.

### Tracking and lock

TRACK moves the code by one LSB a tick in the direction of EARLY. At code 31 with EARLY high the count goes up by one and the code down by `unit_lsb`, and at code 0 with EARLY low the count goes down and the code up, so the delay is unchanged across the step. LOCK is asserted after 4 decisions in a row that alternate. `unit_lsb` + 4 equal decisions in a row drop LOCK and start a re-acquisition.

A step that would leave the line (count 31 with code 31, or count 0 with code 0) also starts a re-acquisition. The window accepts only the FB edge whose run is 0 to tCK/t_u units, so that acquisition lands on the other k.

Every re-acquisition from TRACK drops LOCK and adds one to the loss-of-lock counter, which saturates at 255. A re-acquisition from TRACK while the previous one has not yet reached LOCK gives CAL_FAIL, so the loop never hunts. The exception is TRACK after a hold or an override (see Registers). Until its next LOCK, the run of equal decisions does not re-acquire, and a line rail re-acquires like a forced acquisition, so neither counts as a loss nor sets the hunting flag.

### Count handoff

The logic presents one count, `count_td`, to both lines. It changes only at an LCLK rise and is stable for the whole tick. It is decoded from the count register, so it settles a clock-to-output delay and two gate delays after the rise. `count_ld` is high for exactly one tick each time the count changes in CALIBRATE or TRACK. The order in which the analog takes a handoff (LINE_R on an ICLK fall, LINE_F on the next ICLK rise, FINE on its first output fall after LINE_R's load) belongs to the capture cell and is not made by the logic. The logic bench checks that `count_ld` is never high two ticks running and that `count_td` is always a thermometer that matches the count the line holds in TRACK.

The logic changes count and code on the same LCLK rise and cannot order them within a tick. The one output edge that leaves with the new code and the old count, when the hold path from ICLK to the FINE output is longer than tCK (`doc/failures.md`, behavioural model), must therefore be handled in the capture cell.

## Standby

`pd` follows `stby` directly, so the receivers power down and up without LCLK. STBY also clears the `awake` flop asynchronously, which remembers the standby even when LCLK stops before any edge sees the pin. While it is remembered, `lock` is low and `state` reads STANDBY. The codes and the calibration are held.

When LCLK returns, the sequencer sees the standby through one flop (`asleep_sync`), goes to STANDBY and then POWERUP, counts 4 ticks and goes to TRACK if both the calibration and the codes are valid, else to ACQUIRE. The sequencer takes STBY through a flop because the pin is asynchronous to LCLK, and one whole tick is enough time for that flop to settle. The cost is one more step in the old state on the edge that first sees the standby, which in TRACK is one LSB.

That step must not leave the line and the logic with different counts, and it must not fail a good part. We handle it in three ways:

- No ACQREQ goes out while the standby is remembered, because `asleep` itself gates the request. A request from that edge would run with the receivers off, or load the line with a count that the logic never reads.
- The codes-valid flag is cleared on every entry to ACQUIRE, so a standby anywhere in an acquisition, its SAR or CALIBRATE ends in a fresh acquisition. The count that the logic holds is then never trusted unless TRACK was reached.
- CAL_FAIL is kept through a standby, with one exception. A CAL_FAIL entered on the edge that first sees the standby rests on an acquisition or a detector decision made while the receivers were going down, so it is withdrawn at the next edge and the part calibrates again. `cal_fail` stays low during that tick.

## Registers

The register port is synchronous on LCLK. A write takes effect at the LCLK rise where `reg_we` is high. A read returns, after an LCLK rise, the register that `reg_addr` selected at that rise. No access is possible while LCLK is stopped.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 enable, 1 force acquire, 2 track enable, 3 code override enable | read and write, bit 1 reads 0 | 0x05 |
| 1 | STATUS | 0 LOCK, 1 CAL_FAIL, 4:2 state, 5 calibration valid | read | 0x00 |
| 2 | COUNT | 4:0 count | read | 0 |
| 3 | FINE | 4:0 fine code, and a write sets the override code | read and write | 16 |
| 4 | UNIT | 4:0 `unit_lsb` | read | `START_LSB` |
| 5 | LOSS | 7:0 loss-of-lock counter | read, any write clears it | 0 |
| 6, 7 | | read 0 | | |

- Clearing enable holds the sequencer in POWERUP with LOCK low and the codes held. Setting it again runs POWERUP's 4 ticks and goes on as after a standby, so a part whose acquisition was cut short acquires again. It also leaves CAL_FAIL, whose cleared flag sends the part to ACQUIRE.
- Force acquire starts an acquisition from any state but POWERUP and STANDBY, and clears the hunting guard. It does not count as a loss of lock, and a calibrated part does not calibrate again.
- With track enable clear, TRACK holds count and code and ignores EARLY.
- With code override enable set, TRACK applies the override code and holds the count. The override acts in TRACK only.
- A hold or an override drops LOCK at the next tick and clears the decision runs. When it is released, tracking resumes from the code it left and LOCK is counted afresh. The walk back to the lock point is not a loss of lock.
- A write to LOSS on the tick of a loss clears the counter before the loss is added, so the counter then reads 1.

## Verification

| Bench | Tool | What it runs |
|---|---|---|
| `logic_bench` | Verilator 5.046 (`tb/logic_bench.cpp`, `tb/logic_bench_top.sv`) | the logic in a closed loop around a tick model of the DLL, 74 cases |
| `logic_reset` | Icarus 13.0 (`tb/logic_reset_tb.sv`) | the logic from an unknown state, reset with and without LCLK, then 68 ticks |
| `reacquire` | Icarus 13.0 (`tests/logic/reacquire_tb.sv`) | ACQREQ with code 16 at start-up and from codes near both rails |

The reset test leaves `early`, `ovf`, `count_t` and `reg_wdata` unknown through reset and POWERUP, because the first three come from analog blocks that may not have settled and the last matters only with `reg_we`, and the logic samples none of them before the first acquisition. `lclk`, `rst_n`, `stby`, `reg_addr` and `reg_we` must be driven, and the test drives them. It fails on any output bit that is unknown at any check after reset is asserted.

`make logic` runs both benches and then stops, because the OpenROAD flow of the logic is not built yet. `tests/test_logic.tcl` checks both benches on the product, on planted bugs (`tests/planted/lock_without_reset.patch`, `tests/faults/calibrate_accepts_small_unit.patch`) and on a missing RTL file or parameter. It reports every failed case of the logic bench as a test of its own (`logic_bench_` and the case name), so a known miss is listed by name in `tests/misses` and any other failure still fails the run.

### Loop model

The bench's loop model (`tb/loop_model.h`) reads `model/params_tt.inc`, `params_ss_hot.inc` and `params_ff_cold.inc` at run time and stops without figures if a name it needs is missing or is not a number. It needs `t_buf`, `t_entry`, `t_sum`, `t_mux`, `t_f0`, `t_lsb`, `t_fb`, `t_ap` and either `t_u` or both `t_u_fwd` and `t_u_bwd`. The meanings are those of `model/loop.cir`. The hold path runs through SUM and not the MUX, and t_fb already holds RX_R, so T_fixed(code) = t_buf + t_entry + t_sum + t_f0 + code·t_lsb + t_fb.

- The launch waits t_launch = t_entry + t_sum − t_mux − t_u_fwd/2 after FBB, so the forward run is (t_u_fwd/2 − T_fixed(code)) modulo tCK, taken from 0 to tCK, and the capture reads floor(run/t_u_fwd), with 32 or more as an overflow. Count 0 therefore covers residuals of −0.5 to +0.5 forward unit. The XSPICE model and the cells no longer centre and read the run's whole units. Dropping the half unit here as well made `temperature_walk_tt_800` fail beside the listed miss (a trial on commit a858583), because the cases set their runs for a rounding read, so the bench keeps it until its cases are set again.
- The held delay is T_fixed(code) + count·t_u_bwd, and its error is that delay wrapped to ±tCK/2. One case adds a centring error to the held delay and not to the forward run.
- EARLY is high when error + t_ap < 0. It is decided on the codes applied at one tick and sampled at the next.
- The acquisition follows the `div` cell and the XSPICE model. A request made at one tick closes the window at the ICLK rise R_c five cycles later, and the next tick reads the capture at R_c + 3 cycles plus the ICLK to LCLK delay (4·t_buf, as in the XSPICE model). The MUX passes the ICLK rises R_c − 2 to R_c, and the held line sends its first edge from R_c + 1.
- Only the MUX edges from R_c − 2 and R_c − 1 can launch inside the window, so the window reaches T_fixed(16) below 2·tCK + t_u_fwd/2 (k of 1 or 2). A longer loop fires no launch.
- The detector samples FB at every REF rise, and FB is the OR of the MUX pulses and the held pulses, each tCK/2 wide. The detector's retiming flop passes each decision on at the next ICLK rise, so at the read tick the bench presents the decision of the REF rise before the last one (R_c + 2 cycles − t_buf), and at every later tick the decision on the codes of the tick before. The first held edge is decided at R_c + (1 + k) cycles − t_buf, so the read tick sees it at k = 1 and sees the MUX edges' decision at k = 2. Every later tick sees a held decision for any k the window reaches.
- A request made while PD is high, or cut by a STBY rise before the next tick, fires no launch and leaves the line's count as it was.

t_rx drops out because both detector inputs pass a receiver.

### Cases

| Group | Cases | Pass condition |
|---|---|---|
| Start-up | `startup_` each corner at 533 and 800 MHz | LOCK within 200 ticks and held 200 more, count equal to the window's, one request, CALIBRATE run, `unit_lsb` within 2 of t_u/t_lsb, final error within one LSB of −t_ap |
| T_fixed sweep | `sweep_` each corner at 533 and 800 MHz | 24 offsets over one tCK, each locking at the window's count without CAL_FAIL. An offset whose run passes the line must give CAL_FAIL. |
| First SAR step | `first_sar_before_held_edge_ss_hot_800` | From reset at k = 2 the code stays at 16 on the read tick, and the first step follows the held line's decision at the window's count. The first SAR ends within one code of the lock point, and LOCK comes within 400 CK cycles. |
| Calibration | `bank_0p8_unit_`, `bank_unit_2_codes_`, `residual_plus_1_`, `residual_minus_1_` at each corner, `calibrate_at_count_31`, `calibrate_at_count_0_ratio_13` | A bank of 0.8 unit and a unit of 2 codes give CAL_FAIL. Residuals of ±1 unit (the held line set to zero error at count 6, the capture reading 7 or 5) and the forced step down at count 31 calibrate and lock. At ff_cold with t_u/t_lsb = 13, a run of 0.05 unit and a held delay 0.3 unit longer leave count 0 with a residual of −0.25 unit, which must calibrate and lock at count 0. |
| Re-acquisition | `reacquire_near_top`, `reacquire_near_bottom` | after a 0.4·tCK phase step from code 27 or more (3 or less), one request with code 16, relock at the window's count, loss counter 1 |
| Interrupted re-acquisition | `reacquire_standby`, `reacquire_standby_late_lclk`, `reacquire_enable_clear`, `reacquire_standby_on_retry` | A standby (LCLK stopping at once, or after one more edge) or an enable clear lands on each of the 8 ticks from the entry to ACQUIRE on. Every run relocks at the window's count with LOCK dropped once, loss counter 1 and no CALIBRATE. With the first request missing its launch and a standby cutting the second, the part must not stay in CAL_FAIL and relocks after a new calibration. |
| Count steps | `count_step_up`, `count_step_down` | a drift of 1 ps a tick across code 31 (0) gives one `count_ld`, count ±1, no request and no LOCK drop |
| Temperature walk | `temperature_walk_` each corner at 533 and 800 MHz | 10000 ticks of random drift within ±1 ps a tick (fixed seed) end in LOCK without CAL_FAIL |
| Line rails | `drift_bottom_rail_` each corner, `drift_top_rail` (tt), `drift_top_rail_ss_hot`, `drift_top_rail_ff_cold` | drift from count 0 (31) to code 0 (31) re-acquires once and relocks on k + 1 (k − 1) |
| Hunting | `hunting_guard` | with a window stuck at count 0, the second re-acquisition without LOCK gives CAL_FAIL |
| Standby | `standby_calibrated`, `standby_late_lclk`, `standby_uncalibrated`, `standby_in_cal_fail` | PD at once, count held, TRACK again without a request when calibrated, ACQUIRE and CALIBRATE when not. Two standbys in CAL_FAIL leave `cal_fail` high at every tick, with no request. |
| Clock | `clock_stop_restart`, `clock_restart_533`, `frequency_out_of_range`, `no_launch` | A stop with 3 LSB of drift relocks without a request. A restart at 533 MHz re-acquires at its count. A period whose run is 32.2 forward units at k = 1 and a missing launch give CAL_FAIL after two requests. |
| Registers | `register_` reset values, locked reads, enable, force acquire, track enable, code override, loss clear | as in the register table |
| Hold, override and loss clear | `register_override_lock`, `register_track_hold_lock`, `register_loss_clear_on_loss` | An override to code 31 and a hold over 120 ps of drift keep LOCK low for 60 ticks, and after the release relock with no request and loss counter 0. A clear written on the tick of the fourth loss leaves the counter at 1. |
| Reset and start modes | `reset_in_track`, `start_mode_acquire`, `start_mode_track` | Reset in TRACK gives reset outputs at once and a fresh calibration. Mode 1 locks without CALIBRATE. Mode 2 dithers on codes 12 and 13 from reset. |
| Parameter files | `params_missing_name`, `params_garbled`, `params_missing_file`, `params_half_split`, `params_split_unit` | The first four are refused. Split unit delays in mixed units read back as 70 and 80 ps. |

Every case also fails on a request without code 16 for a whole tick, a `count_ld` of two ticks, or a count that differs from the line's in TRACK. A failing case stays in the list, is counted in `failures` and is named on the `missed:` line.

### Results

From `tclsh scripts/logic_bench.tcl` and `tclsh scripts/logic_reset.tcl` (2026-12-21) with the loop model on the committed parameter files of the tt, ss_hot and ff_cold blocks runs: `cases = 74`, `failures = 1`, `unknown_outputs = 0`. `tclsh tests/run_tests.tcl` gives 245 passed and 1 failed, the one listed in `tests/misses`. With the planted fault `calibrate_accepts_small_unit` the logic bench gives 4 failures (`bank_unit_2_codes_` at each corner and the listed miss). Start-up in that run:

| Corner | 533 MHz count (k) | 800 MHz count (k) | `unit_lsb` (t_u_bwd/t_lsb) | LOCK, ticks |
|---|---|---|---|---|
| tt | 5 (1) | 12 (2) | 10 and 10 (10.91) | 20, 20 |
| ss_hot | 0 (1) | 4 (2) | 12 and 10 (10.69) | 20, 20 |
| ff_cold | 12 (1) | 4 (1) | 14 and 14 (13.29) | 20, 20 |

Stimuli are derived from the parameters at run time. A stimulus whose loop at code 16 lies beyond the window's reach is run one tCK shorter, which gives the same run and count on a lower k. This applies to the sweep offsets, the residual cases, `bank_unit_2_codes_` (whose wide LSB lengthens T_fixed(16)) and the phase steps of `register_loss_clear_on_loss`, and `drift_bottom_rail_` starts at k = 1 so that its re-acquisition lands on k = 2. `frequency_out_of_range` runs at T_fixed(16) + 32.2·t_u_fwd (4483 ps at tt), the residual cases set the held line to zero error at count 6, `drift_top_rail` runs at 32.2 forward units with the run at 31.45 units on k = 2, and `calibrate_at_count_31` shortens the held delay by 31·(t_u_bwd − t_u_fwd), because a fitted line always leaves count 31 with the code below 16.

The seven cases that CALIBRATE used to fail now pass:

- One sweep offset at every corner and frequency but tt at 800 MHz, and `calibrate_at_count_0_ratio_13`, read count 0 with FB late. Where the step up to count 1 fails they now search the next k and lock at count 0 (tick 38 to 44). `calibrate_at_count_0_ratio_13` ends at count 0, code 12, with `unit_lsb` 12 against 13.
- In `sweep_tt_533` count 16 held FB 139 ps late and the first SAR ended on code 1. It now calibrates from count 15 and locks at count 16, code 2, at tick 26. `drift_top_rail` at tt starts in the same way from count 31 and passes.

One case fails and is listed (`tests/misses`, `dll:spec:logic_bench` in `signoff/pending`). In `temperature_walk_ss_hot_533` LOCK is held through the walk, and the check is made on the tick the drift stops. While TRACK follows a drift of d ps a tick with one-LSB steps, the error reaches t_lsb + d just before each double step. The error is then −13.0 ps at code 23, 0.45 ps beyond one LSB (13.05 ps) once t_ap is counted. A first-order loop with one-LSB steps cannot keep within one LSB under a ramp, so the logic is unchanged here. Taking the check one tick after the drift stops, or allowing t_lsb plus the last drift, would pass it. Because of this case the logic bench still fails without the planted fault. Before the first SAR step of a calibrated part moved a tick later, the same check failed in `temperature_walk_ff_cold_800` instead (−5.6 ps at code 14, 0.2 ps beyond one LSB), and that case now passes.

The `div` cell's read tick comes three cycles after R_c and decides the first held edge in time at k = 1 and 2, so the first SAR was already right at ss_hot and 800 MHz in the bench and the model before the step was moved. `first_sar_before_held_edge_ss_hot_800` now checks that an uncalibrated part leaves the code at 16 on the read tick. A copy of the logic that steps on the read tick fails it.

The window's reach is a limit of the cells rather than of the logic. At 800 MHz a loop longer than 2·tCK + t_u_fwd/2 (2.55 ns at tt, 2.57 ns at ss_hot) cannot be acquired, and the logic ends in CAL_FAIL after two requests. At ss_hot T_fixed(16) is 1.90 ns, which leaves about 0.67 ns of drift.

The ngspice model with the committed parameter files (`make model CORNER=... FREQ=...`, 2026-12-21) from reset:

| Corner | 800 MHz lock, cycles | 533 MHz lock, cycles | Final error at 800 MHz, ps |
|---|---|---|---|
| tt | 132 | 131 | −8.2 |
| ss_hot | 132 | 123 | −18.1 |
| ff_cold | 131 | 131 | −3.9 |

Each is 8 cycles (one tick) later than with the step on the read tick. From a 300 ps preset (`make model CORNER=... PRESET=300`, `START_MODE` 1) the lock cycles are unchanged at 27, 35 and 18.

Not run here: the OpenROAD flow, a gate-level simulation, and the logic in the transistor loop. `make logic` ends in an error because the flow is not built, and with the listed miss it stops after the logic bench. Yosys (`read_slang`, `synth -top dll_ctrl`) synthesises the RTL in all three start modes, with 1281 generic cells in the product build against 931 before the rail step and the search.
