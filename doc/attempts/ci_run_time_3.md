# CI run time, attempt 3: cheaper steps and tolerances in the long decks

After attempt 2 the loop bench's two transistor decks, the line bench's 23 runs, the blocks stage (three
blocks runs and three under the planted fine-bank fault) and the linebuf bench hold nearly all of the
CPU time. Every one of them is bound by device evaluation at a capped time step, with 3.6 Newton
iterations a point and device evaluation 75 % of the transient time. We tried to make each point or each
run cheaper without moving a figure (schematic, 2026-12-21, one run at a time).

| Change | Bench, corner | CPU time | Figures | Taken |
|---|---|---|---|---|
| Loop step cap tCK/140 (from tCK/200) | loop, tt | both decks 1544 to 1264 s | every edge 0.5 to 1.4 ps later | no |
| Loop step cap tCK/100 | loop, tt | 1544 to 990 s | lock 20 to 27 cycles, TRACK 4 to 3 codes | no |
| Loop deck's eased tolerances in the line deck | line, tt | 397 to 431 s | not compared | no |
| 25 ps step in the lines' current run | line, tt | 397 to 375 s | preset 20 uV, duty within 0.0002 % | no |
| The same in linebuf | linebuf, tt | 627 to 644 s | preset 150 uV, ripple 12.62 to 12.38 ps | no |
| `rshunt=1e12` for the standby operating point | standby, tt | 184 to 97 s of analysis | other latch states, 80.6 to 65.3 uA | no |

The details are in `doc/failures.md`. The loop study also showed that tCK/200 holds the absolute delay
rather than the jitter, and that the delay is probably still about a picosecond from its small-step
value.

## What is left

In the clean-clone run of 7531810 (40.6 minutes, 295 CPU-minutes) the line bench took 96 CPU-minutes,
the loop and blocks benches 99, linebuf 28, the fine-bank fault 24, standby 15, fine 10, det 9 and the
detector fault 7. The rows themselves set that cost. The line bench must run its whole three-code deck for each of
the 20 mismatch samples, because the `duty_mismatch` row judges the same worst-code figure as `duty`. The
loop rows are written for a 40-cycle run and a TRACK run beside it, each on about 3,600 devices at 200
steps a cycle. The fine-bank fault must rerun the whole blocks stage at three corners, because the model
lock it breaks is fitted from that stage. The next issues add a handoff bench at three corners, the duty at
two more counts and a longer TRACK run, so the 250 CPU-minute aim cannot be met by cuts of this kind. It
would take fewer simulated devices or cycles in the rows' own definitions. The aim stays open in
`signoff/pending` (`ci_run_time`).
