# Coarse lock, attempt 4: no centring, lighter clocks

The freeze lost its centring inverters. With the lighter receivers and clock buffers the ICLK-to-FBB
buffer difference lengthens the run by about 0.15 unit, and the count read truncates.

| Corner | Count read / needed in the loop | Coarse lock, cycles |
|---|---|---|
| tt | 9 / 9.7 | 4 |
| ss_hot | 3 / 3.3 | 4 |
| ff_cold | 3 / 2.7 | 3 |

Run: `signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold -j 2` on commit 6c81dbc (schematic,
800 MHz, +300 ps, 2026-12-21). The row is met at every corner. The read is not centred, so a part whose
needed count sits just above an integer leaves most of a unit to the fine bank; the acquisition bench
sweep over the fraction is not run (`acquisition_centring` in `signoff/pending`).
