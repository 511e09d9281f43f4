# Coarse lock, attempt 3: centring in the freeze

Two inverters in the freeze, about 0.7 unit at every corner, lengthen the run so that the count read
rounds. The lighter receivers and clock buffers went in at the same time.

| Corner | Count read / needed in the loop | Coarse lock, cycles |
|---|---|---|
| tt | 11 / 9.7 | 6 |
| ss_hot | 4 / 3.3 | 5 |
| ff_cold | 3 / 2.8 | 3 |

Run: `signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 2` on the commit with the
centring (schematic, 800 MHz, +300 ps, 2026-12-20). The offset moved by about 2.5 units at tt, more than
the centring and the buffer difference explain (about 0.85 unit), so the read now errs high. The
centring was removed. The spread between corners (tt reads highest, ff_cold lowest) follows the fine
bank's slow settling at tt and ss_hot, which a fixed delay cannot cancel.
