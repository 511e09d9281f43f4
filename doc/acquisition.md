# ADD acquisition

The acquisition measures the coarse count in one forward run of the rise line. An FB edge that left
through the MUX path launches a falling edge into A0, the edge runs forward through the units, and
the freeze stops it. The count it reached is the held count. The measurement is only as good as the
match between the two ends of the run, so every delay on one side has a twin on the other, built
from the same gates with the same loads.

## Timing equation

Times are taken at ICLK. The hold path and the acquisition path are:

- hold: ICLK, the selected group's pass gate and the unit's entry (t_e), N backward units, A0, SUM set
  (t_SUM), FINE, REPLICA, RX_R (t_rest) to FB
- acquisition: ICLK, MUX select (t_MS), FINE, REPLICA, RX_R (t_rest), FB buffer (t_B') to FBB, launch
  (t_L) to the A0 fall

ICLK lags REF by its own buffer (t_B). Lock needs the hold path's FB edge on a REF edge k cycles on:

    N t_u = k tCK - T_fixed,  T_fixed = t_B + t_e + t_SUM + t_rest

The FB edge launched from ICLK rise R reaches FBB at R + t_MS + t_rest + t_B'. If the window closes
at ICLK rise R_c = R + k tCK and the freeze follows R_c by D_f, the run lasts

    run = k tCK + D_f - t_MS - t_rest - t_B' - t_L

and run = N t_u when

    D_f = t_L - (t_e + t_SUM - t_MS) - (t_B - t_B')

We build D_f as a copy of t_L and put copies of t_e and t_SUM into the launch side and a copy of
t_MS into the freeze side, so the equation holds gate for gate. The buffer difference t_B - t_B'
(ICLK carries the line entries and the divider, FBB only the launch) is left in and is 32 ps at tt
(acquisition bench, schematic). The count is read as the number of units the edge passed, so a run of exactly
N units reads N or N - 1. There is no centring delay in this revision (see Results).

## Circuits

| Cell | Path | Gates |
|---|---|---|
| `launch` | FBB to A0 fall | group pass-gate copy into a node loaded like a group clock, entry copy into an A0-like node, SUM copy into a Q-like node, WIN check, FIRED latch, quarter-size copy of the capture's two HOLD stages, output driver into A0 |
| `freeze` (in `div`) | ICLK rise R_c to HOLD fall | MUX copy (NAND with CLOSE) into a Q-like node, the same launch core, output driver into HOLD |
| `capture` | HOLD fall to FE fall | two HOLD stages, FE and FEB drivers, AND chain and count latches |

Both `launch` and `freeze` use the subcircuit `launch_core`, so the WIN check, latch and drivers are
the same devices on both sides. The netlister takes each cell's subcircuits from its own file, so
`div.sp` carries an exact copy of the core, and `tests/test_acquisition.tcl` fails if the two differ.
The core of each side therefore starts at a Q-like node: the launch's at the SUM copy, the freeze's
at the MUX copy. The run is zero exactly when the two nodes rise together. The capture copy sits after
the launch's latch, as the capture's own HOLD stages sit after the freeze.

## Window

WIN is one AOI gate in `div`: high from the opening ICLK rise (the armed set NAND, `wset_b`) or while
the WIN latch is set, and low as soon as the freeze twin's Q-like node (`frozen`) rises. The launch
core samples WIN when its own Q-like node rises, so an FB edge is accepted when its launch reaches that
node before the freeze reaches the twin's. Each end of the window is therefore one gate from its
trigger, and the close sits at a run of zero less one AOI fall. The opening side has the faster gate,
so the window is somewhat wider than one period and two candidate edges never both miss it. Where
both fall inside, the first one (the longer run) is taken.

The window used to be the WIN latch's buffered output, four gates after the opening ICLK rise and
five after the closing one, checked before the SUM copy. At ss_hot it shut about 2 units after the
run reached zero, and the transistor loop at 533 MHz took an edge whose run was -309 ps and read
count 0 where the window rule gives 11 (failure notes, acquisition).

## Sequence

The divider runs a token through five flops on the ICLK falls, one cycle each. The window opens at
ICLK rise R_w and closes at R_c = R_w + tCK.

| Flop | ICLK fall | Action |
|---|---|---|
| q1 | R_w - 2.5 cycles | SUMHOLD rises: SUM held reset, the freeze and launch latches cleared, HOLD rises and the line goes forward |
| q2 | R_w - 1.5 cycles | SEL rises: the MUX passes ICLK, so R_w - 1 is the first MUX edge |
| q3 | R_w - 0.5 cycles | arms the WIN set on R_w |
| q4 | R_w + 0.5 cycles | CLOSE rises: arms the WIN reset and the freeze twin on R_c |
| q5 | R_c + 0.5 cycles | SEL and SUMHOLD fall, the MUX returns with ICLK and Q low |

SUM is held reset a cycle before the MUX moves, so the last hold-path edge leaves FB before the
window opens when T_fixed - t_MS + t_SEL < 2.5 tCK (3.1 ns at 800 MHz). The freeze edge HOLD clears
the forward enables, and the capture reads the line from the freeze through its chain delay, so
the count is set before the first ICLK edge after the freeze reaches its entry. SUM is released on
the ICLK fall after the window, and the first output comes from the next ICLK rise, on the new
count.

The pass-gate copy in the launch has its gates on the rails, because the launch has no VREG pin.
Its n device therefore sees about 0.2 V more gate drive than the one in line16, whose decoder runs on
VREG. The rising edge is carried mostly by the p device, which matches.

## Read tick

LCLK rises with a FWD fall, first on the ninth CLK rise after reset release and every 8 cycles after
that. A request raised at tick T is sampled on the CLK fall at T + 1.5 (the first with FWD high), so
R_c is T + 5 and the next tick, where the logic reads the count, comes 3 cycles after R_c. The first
SAR decision comes a tick later. From reset with ACQREQ already high the same spacing holds. Counting the CLK rise
that releases the divider as the first, q1 takes the fall after the second, R_c is the sixth and the
first tick the ninth.

The first held edge leaves at ICLK rise R_c + 1 and meets REF at R_c + 1 + k. The detector's retiming
flop passes a decision on at the ICLK rise after the REF rise that made it, and the tick follows ICLK
R_c + 3 by the ICLK to LCLK delay of about 530 ps at ss and 100 C (div bench deck at `.lib ss`,
schematic). The read tick therefore sees the decision made at R_c + 2: the first held edge's at k = 1,
and the MUX edges' at k = 2, where the held edge's decision reaches EARLY one cycle after the tick. The
logic therefore ignores EARLY on the read tick and takes its first SAR step on the next one, so the
fourth SAR decision falls on cycle 40 of the loop bench's run.

## Choosing k

The window accepts one FB edge per acquisition, the one whose run is between 0 and one period. The
MUX edges from R_w - 1 and R_w are the candidates (k = 2 and k = 1), and exactly one of their runs,
2 tCK - T_fixed or tCK - T_fixed, lies in that range. Near T_fixed = tCK both runs sit at the window
edges, and either is a valid lock (count near 0 at k = 1, or near tCK/t_u at k = 2).

## Acquisition bench

The acquisition bench (`benches/capture.sp`) holds both lines on the regulator, the capture, the launch,
the divider with its freeze twin, SUM, FINE and the split, with the clocks and FB fed through the IP's
clock buffers. FB runs 1/48 of a period slow, so six acquisitions sweep its phase over one whole
period. For each acquisition the bench prints the run (freeze minus launch) in units, the count read,
and the loop's error in units: the held path at the count read (ICLK to Q, plus the ICLK buffer)
against the MUX path of the same acquisition (ICLK to Q through the MUX, plus R_c minus the FB edge
and the FB buffer), wrapped into one period. An error of 0 is the count the open loop needs.

The sweep below is from the window gate's revision (`signoff sim signoff/dll.toml capture --corner C`
on commit 89840cc, 2026-12-21, schematic). That commit predates the regulator's third follower, the
faster replica output stage and the capture's load-path fix, none of which is in this bench's timing
path except VREG. Runs and errors are per acquisition, 800 MHz first, then 533 MHz.

| Corner, MHz | Unit (ps) | Runs (ps) | Counts read | Counts needed | Error (units) |
|---|---|---|---|---|---|
| tt, 800 | 111.5 | 983, 775, 567, 358, 150, 1216 | 9, 7, 5, 3, 1, 11 | 8.06, 6.26, 4.50, 2.61, 0.81, 10.68 | +0.19 to +0.94 |
| tt, 533 | 109.5 | 1544, 1231, 919, 606, 293, 1882 | 13, 11, 8, 5, 3, 17 | 13.18, 10.40, 8.07, 4.99, 1.98, 17.15 | -0.18 to +1.02 |
| ss_hot, 800 | 156.3 | 913, 705, 497, 288, 80, 1147 | 5, 4, 3, 1, 0, 7 | 5.46, 4.40, 2.81, 1.61, 0.31, 7.45 | -0.61 to +0.19 |
| ss_hot, 533 | 154.5 | 1474, 1161, 848, 536, 223, 1823 | 9, 7, 5, 3, 1, 12 | 8.78, 6.94, 5.08, 3.03, 1.05, 12.02 | -0.08 to +0.22 |
| ff_cold, 800 | 82.3 | 1031, 823, 615, 407, 197, 1258 | 12, 9, 7, 5, 2, 15 | 12.15, 9.56, 6.96, 4.45, 2.10, 15.21 | -0.56 to +0.55 |
| ff_cold, 533 | 81.7 | 1592, 1279, 967, 655, 342, 19 | 19, 15, 11, 8, 4, 0 | 18.59, 15.01, 11.38, 7.84, 3.98, 0.15 | -0.38 to +0.41 |

Every one of the 36 acquisitions launched. Where the phase put the short candidate's run below zero
(tt, ss_hot and ff_cold at 800 MHz, tt and ss_hot at 533 MHz, sixth acquisition) the window took the
edge a period earlier, whose run is just under or just over one period. The error stays within
-0.61 to +1.02 units, which the fine bank spans at every corner. The same bench before the window
gate (a093802, ss_hot) took a run of -114 ps at 800 MHz and read count 0 there (error +1.15 units),
and the loop at 533 MHz took a run of -309 ps.

## Entry copy after the gated line

The gated line16's group pass gate made the hold path's entry slower, so the launch gained a copy
of it. The entry bench (`benches/entry.sp`, run with `ngspice -b entry.sp` in `benches/`
at `.lib tt`, schematic, 2026-12-20) holds both lines at count 0 and compares ICLK to A0 with FBB to
the launch's entry node, each from its own clock buffer.

| Launch | ICLK to A0 (ps) | FBB to entry copy (ps) | Copy short by (ps) | Units at tt |
|---|---|---|---|---|
| before the pass-gate copy | 157.7 | 83.3 | 74.4 | 0.67 |
| with the pass-gate copy | 157.7 | 142.7 | 15.0 | 0.14 |

The copy now matches the hold entry to 15 ps at tt. The rest comes from the rail-tied gates and from
ICLK's slower edge, which carries both lines' pass gates.

## Results

Acquisition timing from the first acquisition of the closed loop (40 cycles from a preset count chosen
for +300 ps, or from lock), with VREG at the operating level. Times are from the start of the run. The
count needed is the one the held line shows at fine code 16 just after the acquisition. All figures are
from the schematic. The 800 MHz rows are from `signoff sim signoff/dll.toml loop --corner
tt,ss_hot,ff_cold -j 3` on commit 8bcef28, the other two from `PRESET=300 FREQ=533` and `PRESET=0` runs of
the same bench at ss_hot on commit a858583, whose cells are the same (2026-12-21). The printed output of
every run is in `doc/runs/`.

| Corner | FB edge at FBB (ns) | A0 launch (ns) | Freeze (ns) | Count read | Count needed | Coarse lock (cycles) | Lock (cycles) | Final count, code |
|---|---|---|---|---|---|---|---|---|
| tt | 11.778 | 12.459 | 13.507 | 9 | 9.5 | 4 | 20 | 9, 25 |
| ss_hot | 12.418 | 13.342 | 13.782 | 3 | 2.8 | 4 | 19 | 3, 21 |
| ff_cold | 12.597 | 13.103 | 13.312 | 3 | 2.6 | 3 | 10 | 3, 9 |
| ss_hot, 533 MHz | 17.426 | 18.353 | 20.043 | 11 | 11.3 | 4 | 27 | 11, 21 |
| ss_hot, from lock | 12.418 | 13.342 | 13.782 | 3 | 2.8 | 4 | 19 | 3, 21 |

At tt the count read truncates (9 for 9.5), while at ss_hot and ff_cold it reads above the run's whole
units (3 for 2.8 and 2.6), so the cells now centre by 0.2 to 0.45 unit there and not at tt. The window
gate moved loads on the launch's A0 copy and latch (review findings W3 and W4), which is the likely
cause; until they are mended the model, which truncates, reads a count below the cells' at ss_hot and
ff_cold (`model_agreement`). A fixed centring delay of about 0.7 unit in the freeze was tried in an
earlier revision and read one high at tt, so it was removed (`doc/attempts/`).

Before the window gate the loop at 533 MHz and ss_hot took an edge whose run was -309 ps and locked at
count 0 and code 5, with coarse lock at 6 cycles. It now reads 11 and locks within 27 cycles. The run
from lock at ss_hot starts at -67 ps from the preset count and acquires the same count as the run from
+300 ps.
