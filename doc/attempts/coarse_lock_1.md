# Coarse lock, attempt 1: sequencer acquisition with launch and freeze twins

The row asks for a residual within one unit at most 4 cycles after the CK edge whose ICLK rise opens
the window. The acquisition was rebuilt so that launch and freeze share one launch core, the window
takes exactly one FB edge, and the capture and the switch to hold are clocked from the freeze
(`doc/acquisition.md`).

| Corner | Count read / needed | Coarse lock, cycles |
|---|---|---|
| tt | 11 / 10.82 | 4 |
| ss_hot | 3 / 3.61 | 6 |
| ff_cold | 3 / 3.19 | 3 |

Run: the loop benches of the CI run of commit 01a6832 on a clean clone (schematic, 800 MHz, +300 ps).
The VREG preset of that run was the unloaded level, so the tt figure was taken on a drooping rail.
