# lemur-strobe

lemur-strobe is a read-clock DLL for the DQ/DQS output path of a DDR3 interface on SKY130. It takes the
differential CK/CKB at 533 to 800 MHz and gives DLLCLKT/DLLCLKB, advanced by the clock-to-output delay so
that data leaves aligned to CK. The coarse delay is measured in one acquisition by an Alternate Directional
Delay (ADD) line: the edge runs forward for one clock period less the loop's fixed delay, turns round when the
window closes, and the line then holds that count. A 5-bit switched-MIM fine bank, trimmed by a bang-bang
detector through logic at CK/8, removes the coarse residual and tracks drift. The ADD technique comes from
J.-H. Lee and S.-B. Cho, "A Design of Digital DLL Circuits for High-Speed Memory" (Journal of the Institute of
Electronics Engineers of Korea, 2000), sections IV and V.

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

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire loads;
no block is drawn yet). "loop" and "blocks" are the two command benches of `signoff/dll.toml`, run by
`signoff run signoff/dll.toml`; the block benches are run with `make bench BLOCK=name CORNER=c`. Rows that
are not met are listed in `signoff/pending`.

RESULTS_TABLE

Run times of each bench, as printed by the CI run, are in the table below.

RUN_TIMES

## Set-up and use

Two commands, from a clone, do all the set-up on a fresh machine and run the project. Each first runs
`scripts/setup.sh`, which installs the Debian packages it uses when they are missing (`tcl`, `make`, `patch`) and stops
with a message if a tool that comes with the machine is missing.

    make loop CORNER=tt        # the main job: the whole DLL on transistors, 40 cycles at 800 MHz from +300 ps
    make test                  # the tests: known-answer and logic tests, then signoff run signoff/dll.toml

`.ci/run` runs `make test` from a clean build, prints `signoff/pending` and the run time of each bench,
and ends with the line "N passed, N failed" of the project's own tests. Other targets:
`make loop CORNER=ss PRESET=-300`, `make bench BLOCK=line` (`rx`, `det`, `line`, `capture`, `div`,
`vreg`, `sum`, `fine`, `outbuf`, `replica`; `MC=1` adds 20 seeded mismatch samples) and `make model` (the
behavioural loop). `make budget`, `make logic`, `make layout`, `make extract`, `make datasheet` and
`make sweep` are not built yet and stop with an error.

The project needs these tools on the PATH: `signoff` (the sign-off command, which comes with the machine),
ngspice 45 with `d_cosim` and KLU, Icarus Verilog, tclsh 8.6, GNU patch, and the SKY130 kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/dll.toml` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of this revision.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file; `line.sp` and `dll.sp` are the parents that `.include` order puts above them |
| `benches/` | plain ngspice decks, one for each block |
| `rtl/` | `dll_ctrl.sv`, the control logic |
| `model/` | the behavioural loop (XSPICE delays and `dll_ctrl` through `d_cosim`) and its parameters |
| `scripts/` | Tcl: `dll_bench.tcl` (blocks and loop benches), `loop.tcl`, `spice.tcl`, `measure.tcl` |
| `tests/` | known-answer tests of the measurements; `tests/cases/` holds their inputs |
| `signoff/` | `dll.toml`, the locked limits and the pending list |
| `doc/` | design review table, design failures |
