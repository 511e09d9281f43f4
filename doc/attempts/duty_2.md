# Duty by count, attempt 2: the pin line's device next to the internal node

Attempt 1 with the order of each series pair swapped, so the device next to fwd_n (gate TRB) or fwd_p
(gate TR) is the one that is off below the entry and adds only a minimum drain there. The entry's pn
device went from 0.7 to 0.6 um to give back that hold load. The line bench now also takes the odd and
even counts beside each corner's 800 MHz lock at code 31, both lines loaded at once.

| Figure | 503170e | Attempt 2 (a3b620b, c3996ea) |
|---|---|---|
| unit_fwd_ps, unit_bwd_ps | 115.24, 115.50 | 114.99, 115.76 |
| unit_mismatch_pct | -0.22 | -0.67 |
| duty_pct, % | 45.73 (count 16 alone) | 48.37 (count 10) |
| duty at count 16, codes 0, 16, 31, % | 47.05, 46.50, 45.73 | 49.35, 48.80, 48.55 |
| duty at counts 9 and 10, code 31, % | not run | 49.15, 48.37 |
| duty_settle_pct | 0.003 | 1.08 |

Runs: `lineunit` and `line` at tt, `--samples 0`, schematic. Not kept: the mean unit did not move, but
the forward and backward units moved 0.45 % further apart. The count segments had not settled either
(count 9 read 49.64 % in its first timed cycle and 48.56 % in its fourth).
