# Behavioural loop model

The model is the whole DLL as an ngspice deck of XSPICE delay elements (`loop.cir`), with `dll_ctrl` running
through `d_cosim` in Icarus. Each analog block is one or a few digital delays, fitted at each corner to
transistor decks that the blocks bench runs in the same run. The model carries the cold start, the
calibration and the long runs that the transistor loop cannot.

## Structure

- CK is a digital oscillator whose rises fall on the CK crossings of the transistor benches (200 ps plus n
  periods).
- RX_T, RX_B and RX_R are delays of t_rx and t_rx_r, and the clock buffers delays of t_buf.
- The divider follows the `div` cell. Its flops leave reset on the first ICLK rise after release, FWD
  toggles from the second rise and BWD copies the previous FWD. LCLK is high in reset and first rises
  on the ninth ICLK rise after release, then every eight cycles, each time with a FWD fall.
- LCLK is delayed by 4 t_buf after ICLK. This puts the logic's code change 300 to 510 ps after ICLK,
  where the transistor loops have it.
- Each line unit has a forward stage (t_u_fwd), a capture latch, the fall line's copy of the count and two
  hold-mode stages (t_u_bwd). Count 0 enters at A0 through one gate, after t_entry.
- SUM (t_sum, A0 to Q) and the MUX (t_mux, ICLK to Q) drive Q side by side, as in the cell.
- FINE is a binary bank of t_f0 + code * t_lsb. As in the cell, it takes its code while it rests, from
  its output fall to the next input rise, so an edge that enters after a code change carries the new
  code.
- The output (t_out), the replica path (t_fb, which includes RX_R) and the detector (t_ap) follow FINE.
- The detector decides at once on its REF rise, and a second flop passes the decision on at the next ICLK
  rise, as the cell's retiming flop does. The decision is delayed by half a cycle between the two, to
  avoid the second flop taking the new decision at the ICLK rise that follows it by t_buf.
- A six-bit drift bank between the MUX and FINE adds its code times t_drift_step to the loop. It is at
  code 0 except in the drift cases.

The acquisition sequencer is the cell's token of five flops on the ICLK falls. A request is taken at a
fall with FWD high, unless SEL is high or the same request has already been served, so ACQREQ must fall
before a new acquisition can start. Times are counted from the ICLK rise R_w that opens the window, and
the window closes at R_c = R_w + 1 cycle.

| Flop | ICLK fall | Action |
|---|---|---|
| q1 | R_w - 2.5 cycles | SUMHOLD rises, SUM is held reset and the rise line runs forward |
| q2 | R_w - 1.5 cycles | SEL rises, so the MUX passes the ICLK rises R_w - 1, R_w and R_c |
| q3 | R_w - 0.5 cycles | arms WIN for R_w |
| q4 | R_w + 0.5 cycles | arms the end of WIN and the freeze for R_c |
| q5 | R_c + 0.5 cycles | SEL and SUMHOLD fall |

From reset with ACQREQ high, q1 takes the fall after the second ICLK rise, R_c is the sixth rise and the
first read tick the ninth, three cycles after R_c.

The launch flop samples WIN on FBB delayed by t_launch = t_entry + t_sum - t_mux, and the forward run
lasts from the launch to the freeze at R_c. The window and the freeze are both taken window_delay after
their ICLK rise, so only the difference t_launch matters. This is the timing equation of the launch and
freeze twins, whose entry, SUM and MUX copies cancel the hold path's extra gates. There is no centring,
so the count read truncates as the cells' does. An earlier revision centred by half a forward unit,
because without it the model from reset at ss_hot locked at neither frequency. With the faster replica
output stage and the logic's later first SAR step it locks there without (172 and 132 cycles at 533
and 800 MHz), and at tt the half unit had made the model read one count above the cells (model_dev_ps
141 in the loop at tt on commit a858583). The model times FBB
with t_buf, the ICLK buffer, rather than the lighter FB buffer. In the loop runs of commit 01a6832 the
model's FBB still lands within 12 ps of the transistors', and both read the same count at all three
corners.

The rise line goes back to hold mode on the ICLK fall after the freeze. By then the cell's capture has
loaded the count, so the ICLK pulse that is high at the freeze never enters the line. SUMHOLD falls on
the same fall, and the first output comes from the ICLK rise R_c + 1 at the new count.

SUM is held reset from the ICLK fall that takes q1, whereas the cell's SUMHOLD rises a few gates later.
A hold-path edge that reaches Q after that fall only leaves a short pulse, which FINE and the output
tree swallow in the transistor loop (ff_cold at count 7), so the model drops it.

## Parameters

`params_<corner>.inc` holds the fitted values of one run, named on its first line. `scripts/model_fit.tcl`
writes them into the bench folder as `params_<corner>.inc`, and the files here are copies of that output.

| Parameter | Path | Source |
|---|---|---|
| t_rx | CK crossing to REF | path deck, hold cycles |
| t_rx_r | replica crossing to FB | path deck |
| t_buf | REF to ICLK, lines loading ICLK | path deck |
| t_entry | ICLK to A0 at count 0 | blocks bench, count0 |
| t_u_fwd, t_u_bwd, t_u | forward, backward and mean unit | blocks bench, fwd, bwd, unit |
| t_sum | A0 to Q in hold | path deck |
| t_mux | ICLK to Q with SEL high | path deck, MUX cycle |
| t_lsb | FINE step | fit_fine deck, least squares over codes 0 to 31 |
| t_f0 | FINE at code 0 | path deck at code 16, less 16 steps |
| t_fb | FINE output to FB | path deck |
| t_out | FINE output to DLLCLKT at the far end of its tree | path deck |
| t_ap | detector offset, positive needs FB earlier | fit_det deck, nine skews from -16 to +16 ps |

The path deck is the blocks bench's open loop at count 0 and code 16 with whole lines, run on past its
7.2-cycle record. SEL and HOLD rise where the record ends, so the hold cycles (3 to 5) lie inside it and
the MUX cycle (8) follows a cycle's wait. At a clock other than 800 MHz the bench runs a copy at
800 MHz for the fit. Every stage is timed from the edge that caused it, and a stage that does not end
before the next input edge fails the fit. The fine sweep fails on any code step that is not positive.
The detector's decisions must change exactly once over the skews.

Two checks against the blocks bench are printed with the fit: the model's open-loop error at counts 0 and
4 less the transistor open loops' (`model_closure0_ps`, `model_closure4_ps`).

## Runs

| Case | Stimulus | Figures |
|---|---|---|
| From reset | POWERUP on, 500 cycles at 533 and at 800 MHz | `model_lock_533_cycles`, `model_lock_800_cycles` |
| Drift | from reset at 800 MHz, T_fixed ramped by +20 % or -20 % over 2000 cycles from cycle 450 | `model_drift_reacquisitions`, and for each direction `_held`, `_handoffs`, `_worst_error_ps`, `_cycles_outside` |
| Comparison | the transistor loop's preset count, code 16, five pre-roll cycles and 40 cycles at 800 MHz | `model_dev_ps` |

Lock from reset is counted in CK cycles from the first CK rise after the logic's reset release to the first
cycle from which the CK-to-replica error stays within ±25 ps to the end of the run (999 if it never does).
The specification's limit is 400 cycles.

In the drift cases T_fixed is the loop delay at count 0 and code 16. The up ramp takes the bank from code 0
to 63 with a step of 0.2 T_fixed / 63, and the down ramp from 63 to 0 with a step of 0.25 T_fixed / 63,
which is 20 % of the delay at its start. A drift case holds lock when LOCK never falls and no acquisition
starts after the ramp begins.

`model_dev_ps` is the worst cycle-by-cycle difference of the CK-to-DLLCLKT delay between the model and
the transistor loop over the loop's 40 cycles. The specification's limit is 60 ps. A cycle with an output
edge in one run and none in the other makes the figure 999, and the worst difference over the cycles
that both runs have is printed beside it as `model_dev_shared_ps`.

`make model CORNER=tt|ss|ff FREQ=533|800` runs from reset with the committed parameter file, and
`PRESET=300` runs the 40-cycle case from a preset error instead. Each run works in
`build/model/<corner>_<freq>`.

## Changing the logic

`compile.tcl` is the one place that knows `dll_ctrl`. It reads the port list from the RTL and builds the
`d_cosim` vectors in declaration order, maps the model's start modes to the parameters that the RTL
declares (`START_MODE`, `START_LSB`, `START_COUNT` and `START_CODE`, or the first loop's `START_ACQUIRE`
and `UNIT_LSB`), and compiles it. Inputs that the model does not drive (`stby`, the register port) are
tied low.

## Results

Every figure below is from the model fitted to schematic decks. The fits are those of `signoff sim
<config> blocks --corner C` on 2026-12-20 (tt 17:09, ss_hot 16:53, ff_cold 17:02 UTC), where `<config>`
was a working copy of `signoff/dll.toml` whose blocks bench calls `model_fit::start` and
`model_fit::finish`, since `scripts/dll_bench.tcl` does not call them yet. The committed parameter files
are that run's output. The runs from reset and the drift cases were repeated with `model_fit::reset_runs`
on the committed files after the divider and sequencer were brought in line with the `div` cell.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| T_fixed at count 0 and code 16, ps | 1340 | 1900 | 942 |
| t_launch, ps | 113.6 | 173.3 | 57.8 |
| t_ap, ps | -0.42 | -0.50 | -0.49 |
| FINE steps, least and most, ps | 6.6, 11.6 | 4.7, 16.4 | 4.4, 6.7 |
| FINE worst departure from its line, ps | -3.7 | -28.0 | +1.4 |
| Open-loop closure at count 0 and 4, ps | -0.1, -4.6 | -0.1, -9.8 | +0.2, -8.8 |
| Lock from reset at 533 MHz, cycles | 123 | 999 | 123 |
| Lock from reset at 800 MHz, cycles | 124 | 124 | 123 |
| Drift +20 %: re-acquisitions, handoffs, LOCK held | 0, 1, yes | 0, 1, yes | 0, 2, yes |
| Drift +20 %: worst error, cycles beyond ±25 ps | +87 ps, 1 | +118 ps, 240 | +80 ps, 2 |
| Drift -20 %: re-acquisitions, handoffs, LOCK held | 0, 2, yes | 0, 3, yes | 0, 3, yes |
| Drift -20 %: worst error, cycles beyond ±25 ps | -129 ps, 2 | -34 ps, 433 | -89 ps, 3 |

The worst drift errors are single cycles at the count handoffs, where the hold path is longer than tCK
(see the handoff entry under Behavioural model in `doc/failures.md`).

At ss_hot RX_R is 15.9 ps slower than RX_T, so the detector's decision changes at a CK-to-replica error
of about -16 ps. With the bank's 13 ps step the TRACK dither then runs between about -12 and -25 ps, or
-15 and -28 ps, depending on where the codes fall. The low code's cycles account for the cycles beyond
±25 ps in the drift cases, and at 533 MHz the run from reset settles on codes 18 and 19 at -15 and
-28 ps, so it never counts as locked. The other runs from reset lock within 124 cycles.

The fine sweep's steps at ss_hot run from 4.7 to 16.4 ps, and the straight line misses the worst code by
28 ps. The model keeps the line, so a run that trims far from code 16 at ss_hot carries up to that error.

The comparison runs the model on the stimulus of each stored transistor loop of commit 01a6832
(`signoff sim signoff/dll.toml loop --corner C`, 2026-12-20, schematic), with the parameter file that the
same run fitted: tt with preset count 1 and unit_lsb 10, ss_hot with count 6 and unit_lsb 10, ff_cold
with count 7 and unit_lsb 13.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model_dev_ps | -169.9 | +109.3 | -16.1 |
| Worst difference up to the first SAR step (cycles 0 to 9), ps | +34.8 | -71.4 | -15.6 |
| Count read, transistors and model | 11, 11 | 3, 3 | 3, 3 |

Both runs now have output edges in the same cycles. In both the hold path stops at the ICLK fall of
cycle 1, the MUX passes the ICLK rises of cycles 3 to 5, and the first held edge at the new count comes
from the ICLK rise of cycle 6.

At ff_cold the model follows the transistors within 16 ps over the whole run, and every SAR step falls on
the same cycle.

At tt the runs agree within 35 ps up to cycle 9, and then part on the first SAR decision. The first held
edge at count 11 leaves the transistors' replica 28.5 ps early, but the model's only 9.0 ps early, which
puts its FB 1.6 ps behind REF. The model's SAR therefore starts down where the transistors' starts up,
and the outputs stay 60 to 170 ps apart to the end of the run (final errors +47 ps on transistors and
-19 ps in the model).

At ss_hot the model's hold path is 71 ps fast at the preset count 6 before the acquisition. After it
both read count 3, and from cycle 11 the transistors' output runs 75 to 110 ps earlier than the
model's, with the same codes up to cycle 25. The difference is in the line's delay against the count
rather than in the sequencing.
