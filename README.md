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
loads; no block is drawn yet. Each table names the runs behind it (all on 2026-12-20). Rows that are not
met stand in `signoff/pending` with their reasons, and only a last line of `SIGNOFF PASS` is signed off,
so this revision is not.

The last whole CI run that finished (`.ci/run` on a clean clone of commit 87a20fa) ended `SIGNOFF ERROR`:
with signoff running eight benches side by side and each bench up to eight decks of about 1.4 GB, decks
of the blocks and loop benches were killed for memory, so most rows of those two benches were not
measured. Since then each bench runs at most four decks at once and `make test` runs signoff on four
benches (`doc/failures.md`, bench integration). The CI run of commit 01a6832 on a clean clone, with
those limits, had not ended when this was written; the figures taken from its finished benches say so.

### Loop

The loop bench runs the whole DLL on transistors for 40 cycles at 800 MHz from a +300 ps preset, and a
noiseless TRACK run beside it that starts at settled codes (S4). The acquisition is described in
`doc/acquisition.md`.

| Figure (loop bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Count read / count the open loop needs | | 11 / 10.82 | 3 / 3.61 | 3 / 3.19 |
| Coarse lock, cycles | coarse_lock, at most 4 | 4 | 6 (missed) | 3 |
| Lock, cycles | lock_typical (tt) and lock_corners, at most 36 | never (missed) | never (missed) | 18 |
| Static error, ps (40-cycle run, TRACK run) | static_error, within ±25 | not locked (999), +7.8 | not locked (999), -97.5 | +1.5, -3.6 |
| Deterministic jitter, ps p-p (40-cycle run, TRACK run) | deterministic_jitter, at most 40 | not locked (999), 13.5 | not locked (999), 37.1 | 18.5, 15.9 |
| Fine codes seen in the TRACK run | own row track_dither_codes, at least 2 | 4 | 4 | 3 |
| Analog power, mW | power_analog, at most 10 at tt | 9.29 | 8.80 | 9.69 |
| DLLCLKB fall against DLLCLKT rise, ps | own row dllclkb_complement, within ±20 | -3.7 | -1.3 | +3.2 |
| Model against transistors, ps | model_agreement, at most 60 | 999 (missed) | 999 (missed) | 999 (missed) |

All three columns are from the CI run of commit 01a6832 on a clean clone (`.ci/run`), whose loop benches
finished; the tt and ss_hot 40-cycle figures are also in `doc/runs/loop_tt_plus300.txt` and
`doc/runs/loop_ss_hot_plus300.txt`, and an ff_cold run before the later read tick (lock in 16 cycles) in
`doc/runs/loop_ff_cold_dither.txt`. At tt the count is right, but the
CK-to-replica error climbs by about 2 ps a cycle through the run, faster than the SAR follows, most likely
because VREG is preset from the count-31 deck and settles over tens of nanoseconds (`loop_vreg` in
`signoff/pending`). At ss_hot the count is read one low and the fine code ends at 31. The model reads 999
because its divider and sequencer still follow the earlier acquisition, so one cycle has an output edge
in one run only.

### Blocks and model

| Figure (blocks bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Unit delay, ps | unit_delay, at most 110, stretch | 98.0 | 132.6 (missed) | 75.5 |
| Fine range, ps | fine_range, at least 143, stretch | 299.2 | 410.5 | 188.7 |
| Replica delay, ns | replica_delay, at most 1.0 | 0.669 | 0.943 | 0.478 |
| Line reach, ns | line_reach, at least 1.875 | 3.87 | 5.15 | 2.96 |
| Model lock from reset at 533 / 800 MHz, cycles | lock_reset_533, lock_reset_800, at most 400 | 105 / 122 | 122 / 122 | 89 / 105 |

These are from the blocks benches of the CI run of commit 01a6832. The model's locks from reset are model
figures, fitted by that bench at its corner.

### Line, supply, detector and fine bank

| Figure (bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DLLCLKT duty at count 16, worst of codes 0, 16, 31, % (line) | duty, 46 to 54 | 45.8 (missed) | 48.7 | 48.5 |
| Output delay movement for 50 mV at 20 MHz on VDDL, ps p-p (linebuf) | supply_ripple, at most 40 | 11.4 | no edge (missed) | 7.7 |
| Detector offset, ps (det) | own row det_offset, within ±5 | +0.04 | -0.06 | +0.03 |
| Wrong decisions (det) | own row det_decisions, 0 | 0 | 0 | 0 |
| Code change without a glitch (fine) | own row fine_glitch_free, 1 | 1 | 0 (missed) | 1 |
| Standby current, uA (standby) | standby, at most 50, stretch | 89.8 (missed) | | |

The tt line, det, fine and linebuf figures and the ff_cold ones are from the CI run of 87a20fa (its deck
benches finished); ss_hot duty is from the line bench before the two-stage fine bank (`signoff sim`, same
day), and standby from `signoff sim signoff/dll.toml standby --corner tt` on f625abd. The 20 mismatch
samples of the line bench at tt, in the same CI run, spread from 43.2 to 51.6 % (duty_mismatch, not met).
At ss_hot the line at count 31 loses the clock below about 1.48 V and VREG settles at 1.486 V, so the
linebuf bench times no edge.

### Logic

The logic bench (Verilator, `logic_bench`) runs 74 cases around its loop model with the fitted
parameters of `model/params_*.inc` and fails 8, every one listed in `tests/misses` with its cause
(`doc/logic.md`). Its loop model now follows the `div` cell's read tick, so the first SAR step is taken
on the held line. The Icarus reset test (`logic_reset`) finds no unknown output, and the re-acquisition
test (`reacquire`) no failure. These are from `tclsh tests/run_tests.tcl` on the tbmodel branch.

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

The logic fault can't be judged yet, because `logic_bench` fails without it too. It stands in
`signoff/pending` until that row passes. `signoff run signoff/dll.toml --only faults` was not run whole,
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
| `doc/` | design review table, design failures, the acquisition and logic notes, and recorded runs |
