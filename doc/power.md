# Power

The analog power is split by block on the power bench (`benches/power.sp`, `make bench BLOCK=power`). The
bench holds both lines at a fixed count with the divider running and no acquisition, and feeds each group
of blocks from its own VDD source. It averages the last eight cycles of a 20 ns run at 800 MHz. The lines'
current is read through a probe between the regulator and the lines, and VREG is preset where the follower
carries that current, so the 620 pF plate neither gives up nor takes charge during the window (drift
+3.3 mV at tt on commits cd86085 and 535da9f).

At tt the bench runs at count 10 and fine code 27. The tt loop settles at count 9 and code 25, and each
count adds about 55 µW for the two lines, so the bench reads about 0.3 mW above the loop at the same
cells.

## Split at tt

Every figure in this table is from the schematic: the power bench at tt and 800 MHz
(`signoff sim signoff/dll.toml power --corner tt`, the same as `make bench BLOCK=power CORNER=tt`), run
on commit cd86085 for the before column and on commit 535da9f for the after column, 2026-12-21. The
budget column is the architecture's estimate from switched capacitance, without the 0.5 mW of logic.

| Group | Budget, mW | Before (cd86085), mW | After (535da9f), mW |
|---|---|---|---|
| Receivers RX_T, RX_B, RX_R | 1.35 | 0.831 | 0.830 |
| Clock buffers (ICLK, ICLKB, FBB) | 0.2 | 1.112 | 1.037 |
| DET and dummy DET | 0.1 | 0.087 | 0.087 |
| DIV | 0.15 | 0.134 | 0.134 |
| CAPTURE and LAUNCH | | 0.085 | 0.085 |
| SUM, MUX and FINE | 0.6 | 0.953 | 0.953 |
| SPLIT and both output buffers | 3.5 | 3.725 | 3.725 |
| REPLICA | 0.9 | 1.442 | 0.920 |
| VDDL (lines, VREG bleeder) | 1.1 | 1.397 | 1.397 |
| Total (`power_mw`) | 7.9 | 9.767 | 9.170 |

The loop's `power_mw` fell from 9.48 to 8.88 mW at tt, both at count 9. Both figures are from the
schematic. The first is from `signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 3` on
commit 8bcef28, whose cells differ from cd86085 only in a comment. The second is from
`make loop CORNER=tt` on commit 535da9f. The 10 mW goal now leaves 1.12 mW for the routed logic
(0.52 mW before). The loop was not run again at ss_hot or ff_cold.

The table that stood here before gave 9.529 mW on commit 6c81dbc (see the earlier change below). Since
then the replica's sixteen legs (R21, commit 740653b) raised REPLICA to 1.442 mW, and the capture and
launch changes of the acquisition window raised CAPTURE and LAUNCH to 0.085 mW.

## Loop rows at tt

| Figure (loop bench, tt, schematic) | Row and limit | 8bcef28 | 535da9f |
|---|---|---|---|
| Analog power, mW | power_analog, at most 10 at tt | 9.48 | 8.88 |
| Coarse lock, cycles (from the MUX switch) | coarse_lock, at most 4 | 4 (5.08) | 4 (5.08) |
| Lock, cycles | lock_typical and lock_corners, at most 36 | 20 | 20 |
| Static error, ps (40-cycle run, TRACK run) | static_error, within ±25 | +9.30, -8.33 | +8.80, -8.71 |
| Deterministic jitter, ps p-p (40-cycle run, TRACK run) | deterministic_jitter, at most 40 | 27.3, 32.5 | 27.3, 32.5 |
| Fine codes seen in the TRACK run | track_dither_codes, at least 2 | 4 | 4 |
| DLLCLKB fall against DLLCLKT rise, ps | dllclkb_complement, within ±20 | -3.65 | -3.65 |
| Model against transistors, ps | model_agreement, at most 60 | 51.5 | 51.3 |
| Count read, final count and code | | 9; 9, 25 | 9; 9, 25 |
| FBB at the accepted FB edge / A0 launch, ns | | 11.778 / 12.459 | 11.756 / 12.458 |

## Changes

Two blocks were cut. Their ports are unchanged, and each of the three receivers still drives a detector
input and one clock buffer input stage of the same size.

- **REPLICA pad section at one sixteenth of the output driver** (`cells/replica.sp`). The true side had
  sixteen legs into 0.25 pF. It now has eight legs (2.2 kohm each, 272 ohm in all) into about 0.125 pF,
  which keeps the time constant and the edge at half the current. Its pre-driver runs in units of 2, 4 and
  6 of the kit's minimum unit in place of 3, 6 and 12, and a gate load of two units on the second stage
  keeps every stage at the fanout it had. The tree-end plate takes up the unit of gate that the first
  stage gave up. The OUTP divider plates are halved, and the shunt plate sits 24 fF lower still (ratio
  0.29, about 4 % more swing), which brings RX_R nearer RX_T than before at all three corners. The
  complement side (one leg into 16 fF) is unchanged. The replica draws 510 µA in place of 801 µA on the
  replica bench at tt.
- **FBB buffer output stage at a third** (`cells/clkbuf.sp`, `cells/dll.sp`). The clock buffer takes its
  output widths as parameters, `wp` and `wn`, which default to the 16/6 um of ICLK and ICLKB. The FBB
  buffer uses 5.33/2 um and keeps the 3.75/1.5 um input stage, so RX_R still sees the input that RX_T
  and RX_B see. The launch's first gates are pass gates, and they load FBB more than the 20 fF of the
  flop alone. FBB now arrives about 20 ps earlier, and its edge (32 ps in place of 23 ps at tt) delays the
  launch's SUM copy by about as much. FB to the launch's Q-like node therefore moves by +0.3, +1.4 and
  -2.5 ps at tt, ss_hot and ff_cold. Those figures come from scratch copies of the rx bench with the
  launch as the FBB load, a design aid and not a bench. In the loop at tt the accepted launch moved by
  0.9 ps. The capture bench at tt (`signoff sim signoff/dll.toml capture --corner tt`, commit 535da9f,
  and the same deck with the old FBB buffer as a scratch copy) reads the same count in all twelve
  acquisitions at 800 and 533 MHz. Its acquisition errors move by +0.01 to +0.05 unit. In that bench the
  FBB buffer is driven from an 80 ps source edge through 40 ohm, not from RX_R. The capture bench was
  not run at ss_hot or ff_cold. The buffer draws 150 µW in place of 224 µW at tt. Every bench that
  instantiates the FBB buffer passes the new widths: power, rx, the det channels, capture, the blocks
  open loop, blocks_forward, entry, line, linebuf, lineunit, handoff and standby.
  The fit_det deck, which `scripts/model_fit.tcl` writes, still loads FB with a default clkbuf, whose
  output is open there and whose input stage is the same. The FBB buffer's input stage is the same, but
  its lighter mid node switches faster, so its Miller share of the load on RX_R changes a little. The det
  bench at tt (`signoff sim signoff/dll.toml det --corner tt`, commit 535da9f) gives `det_offset_ps`
  -0.42 ps. The same deck with the old FBB buffer (a scratch copy) gives +0.04 ps, as in the README.
  `det_wrong_decisions` is 0 in both. The det bench was not run at ss_hot or ff_cold.

Crowbar current was measured and is a minor share. The measurement is a scratch copy of the rx bench at
tt on the cells of 535da9f, with sense sources on the drains of both stages of the ICLK and FBB buffers.
The wasted current is what a stage's n device carries while its input falls and its output rises, and
what its p device carries while its input rises. It is 12 µW in each first stage, which is what the
receivers' edges cost, and 46 µW in each ICLK or ICLKB last stage, of 445 µW per ICLK buffer. On the rx
bench's 20 fF stand-in load the FBB buffer's last stage wasted 41 of its 183 µW at 16/6 um, and 16 of
110 µW at a third. Sharper receiver outputs could therefore save at most about 36 µW in the three
buffers, and only by loading the receivers more.

## Timing cost

The receiver match improves at every corner, and the replica path does not slow down.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| RX_T delay, ps (rx) | 162.74 | 162.74 | 233.71 | 233.71 | 115.15 | 115.15 |
| RX_R delay, ps (rx) | 165.30 | 164.65 | 239.13 | 237.39 | 115.68 | 115.45 |
| Receiver mismatch `rx_mismatch_ps` (rx) | 2.56 | 1.90 | 5.42 | 3.69 | 0.53 | 0.30 |
| Replica pair edge, 20 to 80 %, ps (rx) | 56.7 | 55.0 | 87.7 | 84.8 | 38.8 | 37.9 |
| CK to ICLK, ps (rx) | 291.9 | 291.9 | 402.9 | 402.9 | 215.7 | 215.7 |
| `replica_ns`, split input to OUTP/OUTN crossing (replica) | 0.379 | 0.378 | 0.540 | 0.540 | 0.277 | 0.275 |
| Replica current, µA (replica) | 801 | 510 | 827 | 528 | 776 | 495 |
| Replica swing at OUTP, V (replica) | 0.517 | 0.537 | 0.495 | 0.516 | 0.542 | 0.562 |
| Pair skew at 0.4167 VDD, ps (replica, 25 ps steps) | -1.0 | +0.4 | +1.1 | +3.0 | +1.3 | +2.6 |
| `replica_ns`, fine output to RX_R output, ns (blocks) | 0.698 | 0.697 | 0.993 | 0.991 | 0.501 | not run |

The rx and replica figures are from `signoff sim signoff/dll.toml rx --corner C` and `... replica
--corner C` on commit cd86085 (before) and 535da9f (after), 2026-12-21, schematic. The blocks figures
are from the blocks stage of the loop runs above at tt, and from
`signoff sim signoff/dll.toml blocks --corner ss_hot` on commit 535da9f (ss_hot after). The ss_hot and
ff_cold figures before are from the three-corner loop run of 8bcef28 (README), and the blocks bench was
not run at ff_cold after the change. The replica bench's pair skew comes from 25 ps time steps and is
coarse. In a scratch copy at 2 ps steps it is -3.6 ps before and -2.1 ps after at tt, and -0.5 and
+1.4 ps at ss_hot. No row holds the pair skew, and RX_R, which answers to it at about 0.2 ps per ps, is
nearer RX_T at every corner. The same scratch copy gives the pad's 20 to 80 % edge as 51.0 and 50.7 ps
at tt, and 69.3 and 69.2 ps at ss_hot. `rx_edge` in `signoff/pending` still quotes 2.6, 5.4 and 0.5 ps.

The acquisition note (`doc/acquisition.md`) gives t_B - t_B' as 32 ps at tt. With the FBB buffer at a
third it is about 63 ps in the rx bench's setting (ICLK 129 ps, FBB 66 ps after their receivers), and the
launch's t_L grows by about as much, so the run and the count read hold (count 9 read at tt as before).
The model's fitted `model_t_buf_r_ps` moves from 79.5 to 52.5 ps, and the model still times FBB with the
ICLK buffer, as before.

## Earlier change: receivers and clock buffers

Before commit 6c81dbc, the clock buffers were the largest excess, and the receivers could give up current
without losing their match, so both were cut:

The clock buffers were the largest excess, and the receivers could give up current without losing their
match, so both were cut:

- Clock buffers at half width, taper 4 kept (p/n 16/6 um in the last stage). The ICLK load is still
  about 120 fF, because every group's pass-gate junctions in line16 stay on ICLK, so the load itself
  could not be reduced here.
- Receiver input amplifier (pairs, tails and power-down switch) at 0.6 of its first size, with the load
  resistors lengthened from 18.6 to 31 kohm to keep the gain. The tail current falls from about 135 to
  88 µA.
- Receiver rail stages at 0.6 of their first size, because the slow amplifier edge makes most of their
  current crowbar, and the output stage at 0.6 for the halved clock buffer input.
- REPLICA divider plates enlarged by the 2.8 fF that the smaller receiver input gave up, so OUTP and
  OUTN keep their levels and skew.

The power bench then read 10.427 mW before and 9.529 mW after. The clock buffers fell from 1.489 to
1.112 mW and the receivers from 1.348 to 0.830 mW. The loop at tt fell from 10.20 to 9.24 mW
(`signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 2` on commit 6c81dbc, schematic).

In that change every receiver and clock buffer slowed by the same amount, so the receiver match held.
The fixed delay of the loop grew by about 48 ps at tt (ICLK path), and the loop took it up with about
half a unit less count or five fine codes less.

| Figure (rx bench) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| RX_T delay, ps | 149.2 | 162.7 | 207.7 | 233.7 | 107.4 | 115.2 |
| RX_R delay, ps | 159.6 | 173.1 | 224.1 | 249.7 | 112.7 | 120.3 |
| Receiver mismatch, ps | 10.4 | 10.3 | 16.4 | 16.0 | 5.2 | 5.1 |
| CK to ICLK, ps | 252.6 | 291.9 | 341.9 | 402.9 | 188.4 | 215.7 |
| ICLK edge (20 to 80 %), ps | 44.5 | 73.9 | 55.1 | 92.1 | 36.3 | 59.2 |
| ICLK duty, % | 49.83 | 49.58 | 49.31 | 49.06 | 49.85 | 49.50 |
| RX_T supply current, µA | 248.3 | 153.2 | 216.9 | 134.0 | 304.4 | 191.7 |

Note that the replica_delay row (blocks bench, fine output to RX_R output) takes the RX_R increase. At
ss_hot it was 0.943 ns against 1.0, so it was expected near 0.97 ns. The lower tail current also raises
the receivers' noise, which only the random-jitter budget (not built) would show.

## Remaining excess

The bench is still 1.3 mW above the budget, in blocks that were not changed here or were changed only in
part:

- Clock buffers, 0.8 mW over, set by the 120 fF ICLK and ICLKB loads of the gated line entries.
- SPLIT and output buffers, 0.2 mW over, with the 0.5 pF trees alone drawing 2.6 mW.
- FINE, about 0.35 mW over (SUM is about 0.14 mW of its group).
- VDDL, 0.3 mW over, from the lines at VREG.
- REPLICA, 0.02 mW over. The rest of it sits in the one-eighth buffer and tree that track the output
  buffers, the pre-drivers, the legs, and an estimated 0.05 mW in the divider resistors of both sides.
