# Power

The analog power is split by block on the power bench (`benches/power.sp`, `make bench BLOCK=power`). The
bench holds both lines at a fixed count with the divider running and no acquisition, and feeds each group
of blocks from its own VDD source. It averages the last eight cycles of a 20 ns run at 800 MHz. The lines'
current is read through a probe between the regulator and the lines, and VREG is preset where the follower
carries that current, so the 620 pF plate neither gives up nor takes charge during the window (drift
-0.5 mV at tt).

At tt the bench runs at count 10 and fine code 27. The tt loop settles at count 9 and code 27, and each
count adds about 55 µW for the two lines, so the bench reads slightly above the loop at the same cells.

## Split at tt

Figures are from the schematic (power bench, tt, 800 MHz). The budget column is the architecture's
estimate from switched capacitance, without the 0.5 mW of logic.

| Group | Budget, mW | Before, mW | After, mW |
|---|---|---|---|
| Receivers RX_T, RX_B, RX_R | 1.35 | 1.348 | 0.830 |
| Clock buffers (ICLK, ICLKB, FBB) | 0.2 | 1.489 | 1.112 |
| DET and dummy DET | 0.1 | 0.087 | 0.086 |
| DIV | 0.15 | 0.135 | 0.134 |
| CAPTURE and LAUNCH | | 0.020 | 0.020 |
| SUM, MUX and FINE | 0.6 | 0.953 | 0.953 |
| SPLIT and both output buffers | 3.5 | 3.724 | 3.724 |
| REPLICA | 0.9 | 1.286 | 1.284 |
| VDDL (lines, VREG bleeder) | 1.1 | 1.385 | 1.384 |
| Total (`power_mw`) | 7.9 | 10.427 | 9.529 |

The loop read 10.20 mW at count 9 before the change and 9.24 mW at count 9 after it (loop bench at tt,
schematic, `signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 2` on commit 6c81dbc, and the
same in the CI run of 9a34bef). The power bench reads 0.3 mW more, as it holds count 10 and code 27.

## Changes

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

## Timing cost

Every receiver and clock buffer slows by the same amount, so the receiver match holds. The fixed delay of
the loop grows by about 48 ps at tt (ICLK path), and the loop takes it up with about half a unit less
count or five fine codes less.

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
ss_hot it was 0.943 ns against 1.0, so it should now be near 0.97 ns. The lower tail current also raises
the receivers' noise, which only the random-jitter budget (not built) would show.

## Remaining excess

The bench is still 1.6 mW above the budget. The rest of it sits in blocks that were not changed here:

- Clock buffers, 0.9 mW over, set by the 120 fF ICLK and ICLKB loads of the gated line entries.
- REPLICA, 0.4 mW over, mostly in the pad legs and the pad dividers of the copied output stage.
- FINE, about 0.3 mW over (SUM is about 0.14 mW of its group).
- VDDL, 0.3 mW over, from the lines at VREG.
- Output buffers and split, 0.2 mW over, with the 0.5 pF trees alone drawing 2.6 mW.
