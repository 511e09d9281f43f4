# Duty by count, attempt 3: a wider np device

Attempt 2 left the forward unit 0.77 ps faster than the backward one. In a scratch tree the entry's np
device, which hangs ent_p on the node in the forward run only, went from 0.5 to 0.6 um and pn from 0.6
to 0.55 um.

| Figure | 503170e | Attempt 2 | Attempt 3 |
|---|---|---|---|
| unit_fwd_ps, unit_bwd_ps | 115.24, 115.50 | 114.99, 115.76 | 116.06, 115.76 |
| unit_mismatch_pct | -0.22 | -0.67 | +0.26 |

Run: `signoff sim signoff/dll.toml lineunit --corner tt --samples 0`, schematic. Not kept: the
mismatch was back within 0.3 %, but the mean unit came out 0.5 ps slower, and the backward unit did
not move, so the hold load of the holding pairs was still there.
