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

The whole `.ci/run` on a clean clone of commit f05fa43 (empty HOME, 2026-12-22) is the run behind the
tables below unless a table names another; its wall and CPU minutes are printed at its end
(`ci_minutes`, `ci_cpu_minutes`): 54.4 and 413. The loop bench took 18.5, 30.4 and 32.4 minutes wall at
tt, ss_hot and ff_cold, the line bench's longest mismatch sample 17.1, and linebuf 12.5 to 14.9. The
planted fine-bank and detector faults were caught, and the project's own tests gave 356 passed and 1
failed, the listed miss. That run ended `SIGNOFF FAIL` on one item alone: the pending row
of `loop_duty`, which the run met at every corner, was still listed, and signoff fails a pending row
under which nothing fails. The row was then taken off the list, and CI was not run again. The run of 7531810 took 40.6 minutes and
295 CPU-minutes, and a second run of the same tree (33b517e) 45.7 and 332, so the wall-time aim of 45
minutes is met only in some runs and the CPU-time aim of 250 minutes in none (`ci_run_time` in
`signoff/pending`, three attempts in `doc/attempts/`). The run of f05fa43 adds the TRACK deck's longer
run, a count-5 open loop in the blocks stage, the odd and even counts of the line bench and the
detector's retiming stages. A clean-clone run of cec81af, which still held the entry unit's holding
pairs, was stopped after its loop and line benches (`doc/attempts/duty_7.md`).

Every ngspice run waits for one of eight shared slots, with the loop's decks first and the blocks
bench's next, so a bench's wall time includes its wait. The blocks and loop benches at a corner share
one run of the blocks stage (`scripts/stage.tcl`). The profile behind the cuts is in
`doc/design_review.rst` (R30).

### Loop

The loop bench runs the whole DLL on transistors for 40 cycles at 800 MHz from a preset count chosen
for a +300 ps error, and a noiseless TRACK run of 44 cycles beside it that starts at the count nearest
the need and the code that the blocks predict. VREG starts where its follower carries the lines'
current at the operating count. The acquisition is described in `doc/acquisition.md`, the detector's
retiming in `doc/detector.md`.

| Figure (loop bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Initial error, ps | | +319 | +320 | +282 |
| Count the held line needs at code 16 / count read | | 9.5 / 9 | 2.8 / 3 | 2.6 / 3 |
| Coarse lock, cycles (from the MUX switch) | coarse_lock, at most 4 | 4 (5.1) | 4 (4.9) | 3 (4.2) |
| Lock, cycles | lock_typical (tt) and lock_corners, at most 36 | 35 | 27 | 18 |
| Static error, ps (40-cycle run, TRACK run) | static_error, within ±25 | +8.7, -3.1 | +0.2, -5.1 | +1.5, -1.4 |
| Deterministic jitter, ps p-p (40-cycle run, TRACK run) | deterministic_jitter, at most 40 | 1.7, 20.4 | 31.7, 17.2 | 24.9, 7.6 |
| Reversals in the TRACK run | own row track_dither, at least 2 | 3 | 4 | 4 |
| DLLCLKT duty, worst cycle, % (40-cycle run, TRACK run) | own row loop_duty, 46 to 54 | 48.69, 50.59 | 50.83, 51.41 | 49.12, 49.70 |
| Final code / count | | 26 / 9 | 22 / 3 | 10 / 3 |
| Analog power, mW | power_analog, at most 10 at tt | 8.93 | 7.94 | 8.56 |
| DLLCLKB fall against DLLCLKT rise, ps | own row dllclkb_complement, within ±20 | -3.6 | -1.1 | +3.2 |
| Model against transistors, worst cycle, ps | model_agreement, at most 60 | 52.7 | 121.9 (missed) | 999 (missed) |

The static error holds for the benches' clock: CK and CKB each swing from 0.5 to 1.0 V (crossing at
0.75 V) with 100 ps edges, through 40 ohm into 0.3 pF. It moves with the CK crossing, swing and edge
rate, because RX_R sees the replica pads and not CK, and a CK crossing at 0.90 V fails the ±25 ps row
at ss_hot. No bench of the project moves the CK levels.

All from the CI run of f05fa43: the schematic, and in the last row the model fitted in the same run
against it. Every part now takes its first SAR step a tick after the read, because the retimed
decision at the read tick is still the MUX edges' at k = 2 (`doc/logic.md`). That costs a tick of lock
(tt 35 cycles, against 20 before the retiming), and at tt the SAR ends so late in the 40-cycle run that
its jitter figure covers only the last few cycles. The TRACK run's figures are taken from its first
reversal on. The model and the cells part before the freeze (review finding R27, `model_agreement`).
The transistor runs at 533 MHz in `doc/runs/` (commit a858583) were not run again.

### Blocks and model

| Figure (blocks bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Unit delay, ps | unit_delay, at most 110, stretch | 106.4 | 137.4 (missed) | 78.4 |
| Fine range, ps | fine_range, at least 143, stretch | 299.6 | 416.2 | 188.7 |
| Replica delay, ns | replica_delay, at most 1.0 | 0.697 | 0.991 | 0.500 |
| Line reach, ns | line_reach, at least 1.875 | 4.19 | 5.31 | 3.06 |
| VREG at the operating count, V (unloaded) | | 1.667 (1.777) | 1.654 (1.702) | 1.764 (1.835) |
| Model lock from reset at 533 / 800 MHz, cycles | lock_reset_533, lock_reset_800, at most 400 | 131 / 132 | 172 / 132 | 131 / 131 |

The locks from reset are model figures, from the model that the same run fitted; the rest are from the
schematic. The replica delay at ss_hot is 9 ps inside its limit only because the replica's output-stage
copy runs at half the time constant of the stage it copies (review finding P1, `replica_scaling`); a
faithful copy would give about 1.05 ns.

### Line, supply, detector and fine bank

| Figure (bench) | Row and limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DLLCLKT duty, worst of codes 0, 16, 31 at count 16 and code 31 at the odd and even counts beside the lock, % (line) | duty, 46 to 54 | 45.7 (missed) | missed, not read settled | 48.6 |
| The same at the odd and even counts alone, % (line) | | 48.5, 48.2 | not read settled | 48.8, 48.6 |
| Output delay movement for 50 mV at 20 MHz on VDDL, ps p-p (linebuf) | supply_ripple, at most 40 | 12.5 | 25.7 | 8.6 |
| Detector offset, ps (det) | own row det_offset, within ±5 | -0.41 | -0.53 | -0.30 |
| Wrong decisions (det) | own row det_decisions, 0 | 0 | 0 | 0 |
| Retiming flop setup and hold margin, ps (det) | own rows early_setup and early_hold, at least 100 | 547, 313 | 219, 516 | 749, 187 |
| Code change without a glitch (fine) | own row fine_glitch_free, 1 | 1 | 0 (missed) | 1 |
| Standby current with count 16 held, uA (standby) | standby, at most 50, stretch | 80.6 (missed) | 43.0 | 199.2 (missed) |

All from the CI run of f05fa43 (schematic). The odd and even counts are 9 and 10 at tt and 3 and 2 at
ss_hot and ff_cold. At ss_hot the line bench reads code 31 before the fine bank's banked nodes have
settled (`fine_settling`), so its ss_hot readings are not given. Settled, the duty at ss_hot and code 31
fails the row by a wider margin than those readings, and no bench of the project times it settled yet.
The lines' duty still moves with the count's parity
(`duty_by_count`): holding the node above the entry at its idle level met the duty row at every corner
(48.27, 46.22 and 48.62 %, CI run of cec81af) but was taken out, because with the retimed detector the
tt acquisition then read two counts high (`doc/attempts/duty_7.md`). The 3 sigma band of the line
bench's 20 mismatch samples at tt is printed by the same run (duty_mismatch, not met; 40.2 to 51.0 %
in the run of 7531810). The retiming flop misses its setup row at the slow_cold crossing (-7.8 ps,
`retiming_crossings`), which CI does not run.

The standby figures are for count 16 and code 16, which the standby bench holds. The current depends
on the held count, most of it on VDDL, and at tt's operating count (9) it is clearly higher than at
count 16, so the stretch row is missed by more there. No bench of the project holds the operating count
in standby.

### Count handoff

A count step in TRACK still sends one DLLCLKT edge out with the new fine code and the old count (R25,
`handoff` in `signoff/pending`). Per-line count registers with an edge-pointer code take were built on
the branch `handoff` and not taken in: the count-up handoff was clean at tt, the count-down one took its
code late, ss_hot at 800 MHz lost an edge, and the bench took 17 to 22 CPU-minutes a corner
(`doc/attempts/handoff_1.md`, `doc/runs/handoff_ss_hot_533.txt`).

### Logic

The logic bench (Verilator, `logic_bench`) runs 74 cases around its loop model with the fitted
parameters of `model/params_*.inc` and fails 1, `temperature_walk_ss_hot_533`, listed in `tests/misses`
with its cause: the case checks the error on the tick its drift stops, where TRACK lags a ramp by one
LSB plus 0.45 ps (`doc/logic.md`). The Icarus reset test (`logic_reset`) finds no unknown output, and
the re-acquisition test (`reacquire`) no failure. These are from the CI run of f05fa43.

## Planted faults

Three slips that a designer could make are planted by `signoff run` as `[[fault]]` entries in
`signoff/dll.toml`. Each is a patch in `tests/faults/` that signoff applies to a copy of the project,
after which it reruns the named row at every corner. The fourth fault, in the layout, comes with the
drawn line16.

| Fault | Slip | Row that catches it | With the fault |
|---|---|---|---|
| `calibrate_accepts_small_unit` | CALIBRATE checks only the upper limit of the unit in codes | `logic_bench` | 4 failed cases: `bank_unit_2_codes` at all three corners and the listed miss (1 listed miss without the fault, 2026-12-21) |
| `fine_stages_wide` | fine-bank stage 1 and stage 2 drawn four times as wide | `lock_reset_800` | LSB 2.51 ps (tt) and 3.95 ps (ss_hot), against 13.03 ps without the fault at ss_hot; the model does not lock from reset at 800 MHz (999 cycles, 122 without the fault at ss_hot) |
| `det_fb_pmos_narrow` | the PMOS of the second FB inverter in the detector drawn at the NMOS width | `det_offset` | the decision never flips over the ±16 ps search, so `det_offset_ps` is 491.4 and 32 decisions are wrong (tt, on the retimed detector) |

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
| `scripts/` | Tcl: `dll_bench.tcl` (blocks and loop benches), `stage.tcl` (the blocks stage those two share), `decks.tcl` (benches made of decks that run side by side), `det_bench.tcl` (the det bench and its retiming margins), `loop.tcl`, `model_fit.tcl`, `acquisition.tcl`, `spice.tcl`, `measure.tcl`, the logic runners; `cpu_time.py`, which times the CI run |
| `tests/` | known-answer tests of the measurements and the logic; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | `dll.toml`, the locked limits and the pending list |
| `crossings/` | `dll_crossings.toml`, the tt corners at both passive corners, which CI does not run |
| `doc/` | design review table, design failures, the acquisition, detector and logic notes, recorded attempts at missed rows, and recorded runs |
