# Duty by count, attempt 5: pn back at 0.7 um

Attempt 4 narrowed the held line's A0 pulse at count 31 and ss_hot from 92.5 to 84.1 % of the half
period, and its fall line gave its first A0F rise one cycle later than before (6.88 against 5.78 ns
after the start). In a scratch tree the entry's pn device went back to 0.7 um, with one holding pair a
unit as in attempt 4.

| Figure | Corner | 503170e | Attempt 4 | Attempt 5 |
|---|---|---|---|---|
| unit_fwd_ps, unit_bwd_ps | tt | 115.24, 115.50 | 114.96, 115.00 | 115.27, 115.88 |
| unit_mismatch_pct | tt | -0.22 | -0.04 | -0.52 |
| first A0F rise, ns | ss_hot | 5.78 | 6.88 | 10.57 |

Runs: `signoff sim signoff/dll.toml lineunit --corner C --samples 0`, schematic. Not kept: at tt the
units moved apart again, and at ss_hot the held line took four cycles more to pass its first edge, so
the bench stopped before its figures.
