# CI run time, attempt 2: one blocks stage for two benches, one measured run for three codes

In the run of 8667c66 the blocks stage ran nine times: in the blocks bench, in the loop bench and under
the planted fine-bank fault, at three corners each. The blocks and loop benches ran the same decks on the
same netlist, so the loop's copy (28 CPU-minutes) bought nothing. The line bench ran its three fine codes
as three transients, each from the VREG preset through start-up and 3.5 settling cycles.

We made two cuts:

- The blocks and loop benches at a corner share one run of the blocks stage (`scripts/stage.tcl`). The
  first to start runs it; the other waits and reads the result, filed under a SHA-256 of everything the
  stage reads (the corner's model header, the cells, the scripts, the stage's bench templates, the cell
  parents, the model and the control logic, and the corner's settings). A patched copy under a planted
  fault gets another key and runs its own stage. Every printed figure agreed with the run of 8667c66.
- The line bench takes codes 0, 16 and 31 in one measured run, switching the code a quarter cycle after
  a DLLCLKT rise and timing each new code from two cycles after its switch. A run costs 26 to 34 % less.
  At tt and ff_cold every duty agrees with three separate runs within 0.008 %. At ss_hot codes 16 and 31
  read 0.07 and 0.42 % lower, because the lines' duty still drifts there and a code creeps for several
  cycles after a step (`doc/failures.md`). Three of the 20 mismatch samples lost a start-up cycle against
  the current run and printed no duty in the first CI run, so code 0's segment was given one more cycle.

| Clean-clone `.ci/run` | ci_minutes | ci_cpu_minutes |
|---|---|---|
| 8667c66, before | 51.7 | 392 |
| dd58e1a | 49.4 | 352 |
| 7531810 | 40.6 | 295 |

In the run of dd58e1a the line bench took 115 CPU-minutes (was 145), the loop and blocks benches 112
together (was 143), linebuf 36, the fine-bank fault 29, standby 19, fine 13, det 11 and the detector
fault 10. linebuf, standby, fine and det took 11 to 47 % more CPU time than in the run of 8667c66 with
the same decks, which is within the spread between runs on this machine (two identical line runs at
ss_hot took 393 and 353 s, and the standby bench's operating point alone takes 170 to 300 s). In the
run of 7531810, with code 0's segment one cycle longer, the line bench took 96 CPU-minutes, the loop and
blocks benches 99, linebuf 28, the fine-bank fault 24, standby 15, fine 10, det 9 and the detector fault
7. The wall-time aim of 45 minutes is met; the CPU-time aim of 250 is not.
