# Count handoff, attempt 1: per-line count registers and an edge-pointer code take

The capture loads one count into both lines at once, and FINE takes a new code on its first output fall,
so at a TRACK handoff one DLLCLKT edge leaves with the new code and the old count (R25). In lock the
ICLK-to-FINE delay is k tCK less the replica and receiver path, so at 800 MHz and k = 2 one to three
rising edges are in flight in LINE_R when its count changes. The right output fall for FINE's take is the
one after the last old-count edge, and its place among the output falls moves with k, the count and the
corner. A fixed delay or a fixed number of output falls after the load therefore cannot serve.

## What was built

On the branch `handoff` (last commit 8c5f91b), not merged:

- `cells/linereg.sp` (about 900 devices). LD or HOLD passes a synchronizing flop and three sampling
  flops on ICLK rises. LINE_R's 32 count latches open in the next ICLK low phase and LINE_F's copy them in
  the following high phase, each pass-gate side one NOR or NAND from ICLK or ICLKB.
- A 2-bit write pointer counts ICLK falls and is cleared while LINE_R holds no count. A 2-bit read
  pointer counts A0R rises and is cleared while SUMHOLD is high, so both start on the first held edge.
  At LINE_R's load the write pointer is marked, and the code latches open when the read pointer reaches
  the mark, at the A0R rise of the last old-count edge. FINE then takes the code on its next output fall.
- `benches/handoff.sp` in one transient: count up (11 to 12, code 31 down by the corner's unit over LSB),
  a plain code move to 0, and count down (12 to 11). Rows `handoff_edges` (max 0) and `handoff_step`
  (max 20 ps).

## Figures

Handoff bench, schematic, on the branch's commits:

| Corner | Commit | Up handoff | Down handoff | Edges lost | Worst step | CPU |
|---|---|---|---|---|---|---|
| tt, 800 MHz | 8de3d71 | one step of +17.4 ps, settles +16.0 | −61 then +69 ps, settles +8.6 | 0 | 69.5 ps | 17 min |
| ss_hot, 800 MHz | 8de3d71 | +207 ps, window ends unsettled | one edge lost | 1 | 1186 ps | 22 min |
| ss_hot, 533 MHz | b3b2729 | one step of +91.1 ps, settles +85.8 | −93 then +52 ps, settles −40.8 | 0 | 93.5 ps | 22 min |
| ff_cold, 800 MHz | b3b2729 | not finished in 40 minutes | | | | |

The 533 MHz run is kept in `doc/runs/handoff_ss_hot_533.txt`.

## Why it was not taken in

- The down handoff's code reaches FINE near the A0R rise of the first new-count edge rather than the one
  before it (1.71 ns after LINE_R's load, against 1.09 ns in the up handoff), so that edge gets about
  half of the code step. The cause is not found.
- At ss_hot and 800 MHz the down handoff still loses an edge, and the synchronizing flop's extra cycle
  puts the up handoff's settled edges outside the bench's seven-cycle window.
- The settled shift is the fine bank's compressed top (about 5.7 ps a code for the nine codes below 31
  against 10.7 ps above 0 at ss_hot and 533 MHz), which a code step of the mean `unit_lsb` cannot undo
  (`fine_settling`).
- The bench takes 17 to 22 CPU-minutes a corner and more than 40 at ff_cold, so three corners would add
  over an hour of CPU to CI, which already misses its aim. The loop, capture, standby and power benches
  were not run with the new cell.

The handoff rows therefore stand in `signoff/pending` under `handoff`, and the handoff bench in the
product still runs the old capture.
