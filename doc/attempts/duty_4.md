# Duty by count, attempt 4: one holding pair a unit

Attempt 2 with each unit carrying only the pair it uses: `unit` (even) pulls its AR low and
`unit_odd` pulls it high, so no tied-off pair hangs its drain on the other internal node. The entry's
pn device stays at 0.6 um. The line bench loads LINE_F half a period after LINE_R and times the counts
from four cycles after their load.

| Figure | Corner | 503170e | Attempt 4 |
|---|---|---|---|
| unit_fwd_ps, unit_bwd_ps | tt | 115.24, 115.50 | 114.96, 115.00 |
| unit_mismatch_pct | tt | -0.22 | -0.04 |
| unit_fwd_ps, unit_bwd_ps | ss_hot | 162.28, 159.16 | 161.42, 157.28 |
| unit_mismatch_pct | ss_hot | +1.96 | +2.63 |
| a0_narrowest_pct (count 31) | ss_hot | 92.5 | 84.1 |
| unit_fwd_ps, unit_bwd_ps | ff_cold | 84.48, 84.85 | 84.28, 84.50 |
| unit_mismatch_pct | ff_cold | -0.43 | -0.25 |
| duty_pct, % | tt | 45.73 (count 16 alone) | 48.27 (count 9, code 31) |
| duty at count 16, codes 0, 16, 31, % | tt | 47.05, 46.50, 45.73 | 49.36, 48.80, 48.55 |
| duty at counts 9 and 10, code 31, % | tt | not run | 48.27, 48.31 |
| lines' duty at counts 9, 10 and 16, % | tt | not run, 48.15 at 16 | 50.13, 50.25, 50.43 |
| duty_pct, % | ss_hot | 40.7 in the CI run of 7531810 | 46.25 (count 2, code 31) |
| duty at count 16, codes 0, 16, 31, % | ss_hot | 47.5, 47.3, 40.7 (CI run) | 49.00, 49.16, 48.29 |
| duty at counts 3 and 2, code 31, % | ss_hot | not run | 47.09, 46.25 |
| duty_pct, % | ff_cold | 48.5 in the CI run of 7531810 | 48.63 (count 2, code 31) |
| duty at counts 3 and 2, code 31, % | ff_cold | not run | 48.74, 48.63 |

Runs: `signoff sim signoff/dll.toml lineunit --corner C --samples 0` on 503170e and c847bd0, and
`line --corner C --samples 0` on f979606 (the same cells, counts settled for four cycles), schematic. The
503170e column of the line bench at tt is a run of that commit. The others are from the CI run of
7531810 as `signoff/pending` gives them.

At tt the forward and backward units both came out faster and closer together than before. At
ss_hot the held line at count 31 narrowed its A0 pulse from 92.5 to 84.1 % of the half period, and
the mismatch grew by 0.67 points. The backward figure there is timed on falling edges along a line
whose duty drifts, so part of that is the bench, but the narrower pulse leaves less margin against
the loss of the clock at full count. At ss_hot the count segments also still drift (duty_settle_pct
2.34): count 3 reads 48.92 % in its first timed cycle and 46.59 % in its fourth, and count 2 falls from
46.44 to 46.15 %, while the lines hand on 49.94 and 50.08 % there. The loss lies in SUM and FINE at code
31 (fine_settling).

The loop bench at tt on 53efd81 (the same cells, `signoff sim signoff/dll.toml loop --corner tt
--samples 0`, schematic) locks at count 9 and code 25 as before. Its blocks stage gives unit_ps 105.79
against 106.4 in the CI run of 7531810. Coarse lock took 4 cycles (5.08 from the MUX switch), lock 27
cycles (20 before), and the static error is +12.9 ps in the 40-cycle run and -1.6 ps in the TRACK run
(+8.8 and -8.7 before). DLLCLKT's duty over the last ten cycles, taken from the bench's waveform files
and not from a row, is 48.85 % in the 40-cycle run and 48.80 % in the TRACK run, where the CI run of
7531810 gave 48.7 and 50.1 % at the same count and code, so the history no longer shows.

The capture bench at tt and 800 MHz (`signoff sim signoff/dll.toml capture --corner tt --samples 0`,
schematic) fires all six acquisitions, with the count error from -0.03 to +0.77 units against +0.04 to
+0.83 on 503170e. At 533 MHz the error runs from -0.66 to +1.05 units against -0.60 to +1.11. The
capture bench was not run at ss_hot or ff_cold.
