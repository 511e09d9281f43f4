# lemur-strobe

lemur-strobe is a read-clock DLL for the DQ/DQS output path of a DDR3 interface on SKY130. It takes the
differential CK/CKB at 533 to 800 MHz and gives DLLCLKT/DLLCLKB, advanced by the clock-to-output delay so
that data leaves aligned to CK. The coarse delay is measured in one acquisition by an Alternate Directional
Delay (ADD) line: the edge runs forward for one clock period less the loop's fixed delay, turns round when the
window closes, and the line then holds that count. A 5-bit switched-MIM fine bank, trimmed by a bang-bang
detector through logic at CK/8, removes the coarse residual and tracks drift. The ADD technique comes from
J.-H. Lee and S.-B. Cho, "A Design of Digital DLL Circuits for High-Speed Memory" (Journal of the Institute of
Electronics Engineers of Korea, SD, vol. 37, no. 7, 2000; in Korean, with an English abstract), sections IV
and V.

Every analog block is a hand-written ngspice netlist on SKY130 kit devices with MIM loads, in `cells/`. The
control logic is synthesisable SystemVerilog in `rtl/`, and runs inside the transistor loop through ngspice's
`d_cosim` with Icarus Verilog.

## Block diagram

```
CK,CKB ─┬─► RX_T ─┬─► DET.REF
        │         └─► clkbuf ─ ICLK ─┬─► DIV ─► FWD, LCLK (CK/8) ─► dll_ctrl ─► fine code, ACQREQ
        │                            ├─► LINE_R (32 units on VREG) ─ A0_R ─► SUM (set)
        └─► RX_B ─┬─► dummy DET      │     ▲ CAPTURE (count) ◄─ LAUNCH (A0_R, FIRED)
                  └─► clkbuf ─ ICLKB ┴─► LINE_F (32 units, LINE_R's count) ─ A0_F ─► SUM (reset)
                                                                                      │
                              ICLK during acquisition ──────────────────────────► MUX ┘
                                                                                   │
                                                              FINE ─► SPLIT ─┬─► OUTBUF_T ─► DLLCLKT (0.5 pF tree)
                                                                             ├─► OUTBUF_B ─► DLLCLKB (0.5 pF tree)
                                                                             └─► REPLICA ─► RX_R ─┬─► DET.FB
                                                                                                  └─► clkbuf ─► LAUNCH
```

## Results

Every figure below is from the schematic: transistor netlists with junction areas and estimated wire
loads; no block is drawn yet. Each table names the runs behind it. Rows that are not met stand in
`signoff/pending` with their reasons, and only a last line of `SIGNOFF PASS` is signed off, so this
revision is not.

The whole `.ci/run` on a clean clone of commit 7531810 (empty HOME, 2026-12-21) took 40.6 minutes and
295 CPU-minutes (`ci_minutes`, `ci_cpu_minutes`) and ended `SIGNOFF OPEN`: every failing item is on the
pending list. A second clean-clone run of the same tree (33b517e, which differs only in documents and
the stage tests' harness) took 45.7 minutes and 332 CPU-minutes, so the wall-time aim of 45 minutes is
met only in some runs, and the CPU-time aim of 250 minutes in none (`ci_run_time` in `signoff/pending`,
three attempts in `doc/attempts/`). Earlier clean-clone runs took 115
minutes and 502 CPU-minutes (cd86085), 51.7 and 392 (8667c66) and 49.4 and 352 (dd58e1a, where three line
samples printed no duty, mended in 7531810); the same decks spread by 10 to 20 % in CPU time between runs
on this machine. The planted fine-bank and detector faults were caught, and the project's own tests gave
320 passed and 1 failed, the listed miss. Every figure in the tables below is from the run of 7531810
unless a table names another.

| Bench | tt | ss_hot | ff_cold | minutes |
|---|---|---|---|---|
| loop, s | 1334 | 1063 | 1562 | 60 |
| blocks, s | 407 | 321 | 425 | 45 |
| line, s (20 mismatch samples at tt: 603 for the longest) | 294 | 279 | 359 | 40 |
| linebuf, s | 673 | 586 | 709 | 40 |
| standby, s | 291 | 458 | 442 | 30 |
| fine, s | 247 | 278 | 418 | 30 |
| det, s | 317 | 265 | 241 | 30 |

Wall times of that run, from the CI log. Every ngspice run waits for one of eight shared slots, with the
loop's decks first and the blocks bench's next, so a bench's wall time includes its wait. The blocks and
loop benches at a corner share one run of the blocks stage: the first of the two to start runs it, and
the other waits and reads its result from `build/blocks_stage/`, filed under a hash of everything the
stage reads (`scripts/stage.tcl`). The line bench takes its three fine codes in one measured run. Of the
295 CPU-minutes the line bench took 96, the loop and blocks benches 99, linebuf 28, the fine-bank fault
24, standby 15, fine 10, det 9 and the detector fault 7. The profile behind the cuts is in
`doc/design_review.rst` (R30).

### Loop

The loop bench runs the whole DLL on transistors for 40 cycles at 800 MHz from a preset count chosen
for a +300 ps error, and a noiseless TRACK run beside it that starts at the codes the blocks predict.
VREG starts where its follower carries the lines' current at the operating count. The acquisition is
described in `doc/acquisition.md`.

| Figure (loop bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Initial error, ps | | +317 | +198 | +280 |
| Count the held line needs at code 16 / final count | | 9.5 / 9 | 2.8 / 3 | 2.6 / 3 |
| Coarse lock, cycles (from the MUX switch) | coarse_lock, at most 4 | 4 (5.1) | 4 (4.9) | 3 (4.2) |
| Lock, cycles | lock_typical (tt) and lock_corners, at most 36 | 20 | 19 | 10 |
| Static error, ps (40-cycle run, TRACK run) | static_error, within ±25 | +8.8, -8.7 | -3.9, +2.7 | +1.3, +5.7 |
| Deterministic jitter, ps p-p (40-cycle run, TRACK run) | deterministic_jitter, at most 40 | 27.3, 32.4 | 32.1, 19.8 | 24.9, 20.4 |
| Fine codes seen in the TRACK run | own row track_dither_codes, at least 2 | 4 | 2 | 4 |
| Final code | | 25 | 21 | 11 |
| Analog power, mW | power_analog, at most 10 at tt | 8.88 | 7.86 | 8.51 |
| DLLCLKB fall against DLLCLKT rise, ps | own row dllclkb_complement, within ±20 | -3.7 | -1.1 | +3.2 |
| Model against transistors, worst cycle, ps | model_agreement, at most 60 | 51.1 | 325.7 (missed) | 999 (missed) |

All from the CI run of 7531810: the schematic, and in the last row the model fitted in the same run against
it. The analog power at tt was 9.48 mW (loop bench, schematic, commit 8bcef28) before the replica pad
section and the lighter FBB buffer (`doc/power.md`), so the routed logic now has 1.12 mW of the 10 mW
goal. The model and the cells part about three cycles before the freeze, where SUM is held reset and
the MUX switches (review finding R27, `model_agreement`). Two more transistor runs lock, both on commit
a858583 and recorded in `doc/runs/`: the loop at 533 MHz and ss_hot from +300 ps (count 11 read where
11.3 is needed, coarse lock 4 cycles, lock 27 cycles, static error -9.6 ps) and an acquisition started
from lock at ss_hot (`PRESET=0`, count 3, lock 19 cycles). They were not run again on the present
replica and FBB buffer.

### Blocks and model

| Figure (blocks bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Unit delay, ps | unit_delay, at most 110, stretch | 106.4 | 137.4 (missed) | 78.4 |
| Fine range, ps | fine_range, at least 143, stretch | 299.6 | 416.2 | 188.7 |
| Replica delay, ns | replica_delay, at most 1.0 | 0.697 | 0.991 | 0.500 |
| Line reach, ns | line_reach, at least 1.875 | 4.19 | 5.32 | 3.06 |
| VREG at the operating count, V (unloaded) | | 1.667 (1.777) | 1.654 (1.702) | 1.764 (1.835) |
| Model lock from reset at 533 / 800 MHz, cycles | lock_reset_533, lock_reset_800, at most 400 | 131 / 132 | 172 / 132 | 131 / 131 |

The locks from reset are model figures, from the model that the same run fitted; the rest are from the
schematic. The replica delay at ss_hot is 9 ps inside its limit only because the replica's output-stage
copy runs at half the time constant of the stage it copies (review finding P1, `replica_scaling`); a
faithful copy would give about 1.05 ns.

### Line, supply, detector and fine bank

| Figure (bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DLLCLKT duty at count 16, worst of codes 0, 16, 31, % (line) | duty, 46 to 54 | 45.7 (missed) | 40.7 (missed) | 48.5 |
| Output delay movement for 50 mV at 20 MHz on VDDL, ps p-p (linebuf) | supply_ripple, at most 40 | 12.6 | 25.7 | 8.6 |
| Detector offset, ps (det) | own row det_offset, within ±5 | -0.42 | -0.60 | -0.31 |
| Wrong decisions (det) | own row det_decisions, 0 | 0 | 0 | 0 |
| Code change without a glitch (fine) | own row fine_glitch_free, 1 | 1 | 0 (missed) | 1 |
| Standby current, uA (standby) | standby, at most 50, stretch | 80.6 (missed) | 43.0 | 199.2 (missed) |

All from the CI run of 7531810 (schematic). At ss_hot the duty at code 31 loses about 6.6 % in the fine bank,
whose banked nodes do not settle there (`fine_settling`); codes 0 and 16 give 47.5 and 47.3 %. The line
bench takes the codes in that order in one run, and at ss_hot, where the lines' duty still drifts and a
code creeps for several cycles after a step, codes 16 and 31 read 0.07 and 0.42 % lower than in runs of
their own (41.1 % at code 31, `doc/failures.md`); at tt and ff_cold the two ways agree within 0.01 %. The 3
sigma band of the line bench's 20 mismatch samples at tt runs from 40.2 to 51.0 % (duty_mismatch, not
met); with the mismatch in the lines alone the duty spreads by 3.7 % at 3 sigma against the
architecture's 2 % (study deck, `doc/failures.md`). The detector offset moved from about +0.04 ps with
the lighter FBB buffer, whose mid node loads RX_R a little differently (`doc/power.md`).

### Logic

The logic bench (Verilator, `logic_bench`) runs 74 cases around its loop model with the fitted
parameters of `model/params_*.inc` and fails 1, `temperature_walk_ff_cold_800`, listed in `tests/misses`
with its cause: the case checks the error on the tick its drift stops, where TRACK lags a ramp of
0.81 ps a tick by one LSB plus 0.2 ps (`doc/logic.md`). The Icarus reset test (`logic_reset`) finds no
unknown output, and the re-acquisition test (`reacquire`) no failure. These are from the CI run of
7531810.

## Planted faults

Three slips that a designer could make are planted by `signoff run` as `[[fault]]` entries in
`signoff/dll.toml`. Each is a patch in `tests/faults/` that signoff applies to a copy of the project,
after which it reruns the named row at every corner. The fourth fault, in the layout, comes with the
drawn line16.

| Fault | Slip | Row that catches it | With the fault |
|---|---|---|---|
| `calibrate_accepts_small_unit` | CALIBRATE checks only the upper limit of the unit in codes | `logic_bench` | 4 failed cases: `bank_unit_2_codes` at all three corners and the listed miss (1 listed miss without the fault, 2026-12-21) |
| `fine_stages_wide` | fine-bank stage 1 and stage 2 drawn four times as wide | `lock_reset_800` | LSB 2.51 ps (tt) and 3.95 ps (ss_hot), against 13.03 ps without the fault at ss_hot; the model does not lock from reset at 800 MHz (999 cycles, 122 without the fault at ss_hot) |
| `det_fb_pmos_narrow` | the PMOS of the second FB inverter in the detector drawn at the NMOS width | `det_offset` | EARLY never asserted over the ±16 ps search, so `det_offset_ps` is 491.5 and 16 of 32 decisions are wrong (tt and ff_cold) |

The figures in the table are from the schematic, run on patched and clean copies on 2026-12-20 with
`signoff sim signoff/dll.toml blocks --corner tt` and `--corner ss_hot` (fine bank),
`signoff sim signoff/dll.toml det --corner tt` and the det_offset row alone at ff_cold (detector), and
`signoff sim signoff/dll.toml logic_bench` (logic, which bears on no corner).

In the CI run of 7531810 the fine-bank and detector faults were caught. With the fine-bank fault the
model does not lock from reset at 800 MHz at ss_hot and ff_cold (999 cycles), while at tt it still locks
in 99 cycles, so the row catches it at two corners of three. With the detector fault `det_offset_ps` is
491 ps at all three corners. The logic fault can't be judged yet, because `logic_bench` fails without it
too (one listed miss), and it stands in `signoff/pending` until that row passes.

## Set-up and use

Two commands, from a clone, do all the set-up on a fresh machine and run the project. Each first runs
`scripts/setup.sh`, which installs the Debian packages it uses when they are missing (`tcl`, `make`, `patch`,
`python3`) and stops with a message if a tool that comes with the machine is missing.

    make loop CORNER=tt        # the main job: the whole DLL on transistors, 40 cycles at 800 MHz from +300 ps
    make test                  # the tests: known-answer and logic tests, then signoff run signoff/dll.toml

`.ci/run` runs `make test` from a clean build, prints `signoff/pending` and the run time of each bench,
then `ci_minutes` and `ci_cpu_minutes` for its whole run (`scripts/cpu_time.py` counts the CPU time of
every process that the run starts, detached ones too), and ends with the line "N passed, N failed" of the
project's own tests.

Every ngspice run of a bench takes one of a set of slots shared by all benches on the machine, one a core
(`scripts/spice.tcl`; `LEMUR_NGSPICE_SLOTS=N` sets another number), because a deck with both lines holds
about 1.4 GB. `make test` therefore lets signoff start ten bench runs at once (`SIGNOFF_JOBS`), and a run
that waits for a slot counts that wait in its time. Other targets:

| Target | Runs |
|---|---|
| `make loop CORNER=ss FREQ=533 PRESET=-300` | the loop at another corner, frequency (MHz) or preset error (ps); `LOOP_CYCLES=N` shortens it while designing |
| `make bench BLOCK=line` | one bench at `CORNER` (`rx`, `det`, `line`, `lineunit`, `linebuf`, `standby`, `capture`, `div`, `vreg`, `sum`, `fine`, `outbuf`, `replica`, `power`); `MC=1` adds 20 seeded mismatch samples |
| `make crossings` | each block's shortest bench at the four crossing corners, one run at a time and outside CI (`doc/runs/crossings.md`) |
| `make model CORNER=tt FREQ=800` | the behavioural loop from reset with the committed parameters of the corner |
| `make logic` | the Verilator logic bench and the Icarus reset test; it then stops, as the OpenROAD flow is not built yet |

`make budget`, `make layout`, `make extract`, `make datasheet` and `make sweep` are not built yet and
stop with an error.

The project needs these tools on the PATH: `signoff` (the sign-off command, which comes with the machine),
ngspice 45 with `d_cosim` and KLU, Icarus Verilog, Verilator, tclsh 8.6, GNU patch, python3, and the SKY130 kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/dll.toml` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of this revision.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file; `line.sp` and `dll.sp` are the parents that `.include` order puts above them |
| `benches/` | plain ngspice decks: one bench for each block, and the decks that the blocks, loop, line, linebuf, standby, det and fine benches fill with the corner's models and cells and run |
| `rtl/` | `dll_ctrl.sv`, the control logic |
| `tb/` | the Verilator logic bench with its loop model, and the Icarus reset testbench |
| `model/` | the behavioural loop (XSPICE delays and `dll_ctrl` through `d_cosim`) and its fitted parameters |
| `scripts/` | Tcl: `dll_bench.tcl` (blocks and loop benches), `stage.tcl` (the blocks stage those two share), `decks.tcl` (benches made of decks that run side by side), `loop.tcl`, `model_fit.tcl`, `acquisition.tcl`, `spice.tcl`, `measure.tcl`, the logic runners; `cpu_time.py`, which times the CI run |
| `tests/` | known-answer tests of the measurements and the logic; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | `dll.toml`, the locked limits and the pending list |
| `crossings/` | `dll_crossings.toml`, the tt corners at both passive corners, which CI does not run |
| `doc/` | design review table, design failures, the acquisition and logic notes, and recorded runs |
