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

The whole `.ci/run` on a clean clone of commit 9a34bef took 84 minutes and ended `SIGNOFF FAIL`, for one
item that was not on the pending list: the planted fine-bank fault, which can catch nothing while
`lock_reset_800` fails at ss_hot. That item is now listed; every other failing item was listed. The
pending list was changed after that run, and the run was not repeated in this revision.

### Loop

The loop bench runs the whole DLL on transistors for 40 cycles at 800 MHz from a preset count chosen
for a +300 ps error, and a noiseless TRACK run beside it that starts at the codes the blocks predict.
VREG starts where its follower carries the lines' current at the operating count. The acquisition is
described in `doc/acquisition.md`.

| Figure (loop bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Initial error, ps | | +303 | +177 | +331 |
| Count read / count the held line needs at code 16 | | 9 / 9.7 | 3 / 3.3 | 3 / 2.7 |
| Coarse lock, cycles | coarse_lock, at most 4 | 4 | 4 | 3 |
| Lock, cycles | lock_typical (tt) and lock_corners, at most 36 | 27 | 27 | 18 |
| Static error, ps (40-cycle run, TRACK run) | static_error, within ±25 | +6.9, -10.6 | -13.6, -15.4 | -9.8, -0.8 |
| Deterministic jitter, ps p-p (40-cycle run, TRACK run) | deterministic_jitter, at most 40 | 9.9, 22.8 | 12.5, 25.2 | 14.2, 20.4 |
| Fine codes seen in the TRACK run | own row track_dither_codes, at least 2 | 3 | 3 | 4 |
| Final count and code | | 9, 25 | 3, 23 | 3, 11 |
| Analog power, mW | power_analog, at most 10 at tt | 9.24 | 8.25 | 8.87 |
| DLLCLKB fall against DLLCLKT rise, ps | own row dllclkb_complement, within ±20 | -3.7 | -1.1 | +3.1 |
| Model against transistors, worst cycle, ps | model_agreement, at most 60 | 57.3 | 102.5 (missed) | 16.3 |

Run: `signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 2` on commit 6c81dbc, 2026-12-21;
each corner's printed output is in `doc/runs/`. At ss_hot the preset count gives +177 ps where +300
was asked for, because the blocks' open loops run seven cycles and the fine bank has not settled in
them there, so the count the blocks predict is 0.3 to 0.6 unit low. The same unsettled bank is the
most likely cause of the model's 103 ps at ss_hot (`fine_settling` in `signoff/pending`). Both loops
lock with the replica 10 to 15 ps early, which is RX_R's lag behind RX_T (`rx_edge`).

### Blocks and model

| Figure (blocks stage of the loop bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Unit delay, ps | unit_delay, at most 110, stretch | 109.4 | 140.3 (missed) | 79.5 |
| Fine range, ps | fine_range, at least 143, stretch | 299.6 | 416.2 | 188.7 |
| Replica delay, ns | replica_delay, at most 1.0 | 0.682 | 0.968 | 0.485 |
| Line reach, ns | line_reach, at least 1.875 | 4.25 | 5.40 | 3.09 |
| VREG at the operating count, V (unloaded) | | 1.644 (1.769) | 1.635 (1.698) | 1.749 (1.826) |
| Model lock from reset at 533 / 800 MHz, cycles | lock_reset_533, lock_reset_800, at most 400 | 123 / 124 | 124 / 499 (missed) | 123 / 123 |

The model's locks from reset are model figures, from the blocks benches of the CI run of commit 9a34bef
on a clean clone; the other figures of this table come from the blocks stage of the loop run above, and
the CI run gave the same. At ss_hot and 800 MHz the model settles dithering between -15 and -28 ps, so the
lower code falls just outside the 25 ps lock window: RX_R lags RX_T by 16 ps there and a fine step is
13 ps (`rx_edge`).

### Line, supply, detector and fine bank

| Figure (bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DLLCLKT duty at count 16, worst of codes 0, 16, 31, % (line) | duty, 46 to 54 | 45.7 (missed) | 46.5 | 48.4 |
| Output delay movement for 50 mV at 20 MHz on VDDL, ps p-p (linebuf) | supply_ripple, at most 40 | 10.9 | no edge (missed) | 7.8 |
| Detector offset, ps (det) | own row det_offset, within ±5 | +0.04 | -0.16 | +0.03 |
| Wrong decisions (det) | own row det_decisions, 0 | 0 | 0 | 0 |
| Code change without a glitch (fine) | own row fine_glitch_free, 1 | 1 | 0 (missed) | 1 |
| Standby current, uA (standby) | standby, at most 50, stretch | 89.8 (missed) | 42.9 | 194.7 (missed) |

All figures in this table are from the CI run of commit 9a34bef on a clean clone (`.ci/run`,
2026-12-21). At ss_hot the held line at count 31 loses the 800 MHz clock at the level its own current
gives (1.473 V), so linebuf times no edge (`line_full_count`). The 3 sigma band of the line bench's 20
mismatch samples at tt runs from 40.0 to 52.0 % (duty_mismatch, not met).

### Logic

The logic bench (Verilator, `logic_bench`) runs 74 cases around its loop model with the fitted
parameters of `model/params_*.inc` and fails 8, every one listed in `tests/misses` with its cause
(`doc/logic.md`). The Icarus reset test (`logic_reset`) finds no unknown output, and the re-acquisition
test (`reacquire`) no failure. These are from `tclsh tests/run_tests.tcl` on aa8ff0e.

## Planted faults

Three slips that a designer could make are planted by `signoff run` as `[[fault]]` entries in
`signoff/dll.toml`. Each is a patch in `tests/faults/` that signoff applies to a copy of the project,
after which it reruns the named row at every corner. The fourth fault, in the layout, comes with the
drawn line16.

| Fault | Slip | Row that catches it | With the fault |
|---|---|---|---|
| `calibrate_accepts_small_unit` | CALIBRATE checks only the upper limit of the unit in codes | `logic_bench` | 11 failed cases, with `bank_unit_2_codes` at all three corners (8 listed misses without the fault) |
| `fine_stages_wide` | fine-bank stage 1 and stage 2 drawn four times as wide | `lock_reset_800` | LSB 2.51 ps (tt) and 3.95 ps (ss_hot), against 13.03 ps without the fault at ss_hot; the model does not lock from reset at 800 MHz (999 cycles, 122 without the fault at ss_hot) |
| `det_fb_pmos_narrow` | the PMOS of the second FB inverter in the detector drawn at the NMOS width | `det_offset` | EARLY never asserted over the ±16 ps search, so `det_offset_ps` is 491.5 and 16 of 32 decisions are wrong (tt and ff_cold) |

The figures are from the schematic, run on patched and clean copies on 2026-12-20 with
`signoff sim signoff/dll.toml blocks --corner tt` and `--corner ss_hot` (fine bank),
`signoff sim signoff/dll.toml det --corner tt` and the det_offset row alone at ff_cold (detector), and
`signoff sim signoff/dll.toml logic_bench` (logic, which bears on no corner). The fine-bank fault was not
run at ff_cold, and the detector fault not at ss_hot, where the det bench passed its 20 minutes on a
loaded machine.

The logic fault can't be judged yet, because `logic_bench` fails without it too, and the fine-bank
fault neither, because `lock_reset_800` fails at ss_hot without it (the CI run of 9a34bef). Both stand
in `signoff/pending` until their rows pass. `signoff run signoff/dll.toml --only faults` was not run whole,
because it first reruns every row of the specification at every corner on a clean copy.

## Set-up and use

Two commands, from a clone, do all the set-up on a fresh machine and run the project. Each first runs
`scripts/setup.sh`, which installs the Debian packages it uses when they are missing (`tcl`, `make`, `patch`) and stops
with a message if a tool that comes with the machine is missing.

    make loop CORNER=tt        # the main job: the whole DLL on transistors, 40 cycles at 800 MHz from +300 ps
    make test                  # the tests: known-answer and logic tests, then signoff run signoff/dll.toml

`.ci/run` runs `make test` from a clean build, prints `signoff/pending` and the run time of each bench,
and ends with the line "N passed, N failed" of the project's own tests. Other targets:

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
ngspice 45 with `d_cosim` and KLU, Icarus Verilog, Verilator, tclsh 8.6, GNU patch, and the SKY130 kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/dll.toml` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of this revision.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file; `line.sp` and `dll.sp` are the parents that `.include` order puts above them |
| `benches/` | plain ngspice decks: one bench for each block, and the decks that the blocks and loop benches fill and run |
| `rtl/` | `dll_ctrl.sv`, the control logic |
| `tb/` | the Verilator logic bench with its loop model, and the Icarus reset testbench |
| `model/` | the behavioural loop (XSPICE delays and `dll_ctrl` through `d_cosim`) and its fitted parameters |
| `scripts/` | Tcl: `dll_bench.tcl` (blocks and loop benches), `loop.tcl`, `model_fit.tcl`, `acquisition.tcl`, `spice.tcl`, `measure.tcl`, the logic runners |
| `tests/` | known-answer tests of the measurements and the logic; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | `dll.toml`, the locked limits and the pending list |
| `crossings/` | `dll_crossings.toml`, the tt corners at both passive corners, which CI does not run |
| `doc/` | design review table, design failures, the acquisition and logic notes, and recorded runs |
