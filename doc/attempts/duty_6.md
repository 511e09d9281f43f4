# Duty by count, attempt 6: a wider falling-edge entry device in odd units

In odd entry units the holding pair turns on the p data device, whose channel loads the falling edge
of the entry node. In a scratch tree `unit_odd`'s n2 device, which sets that edge off the node, went
from 0.85 to 1.0 um, with attempt 4 otherwise unchanged.

| Figure | Corner | 503170e | Attempt 4 | Attempt 6 |
|---|---|---|---|---|
| unit_fwd_ps, unit_bwd_ps | tt | 115.24, 115.50 | 114.96, 115.00 | 114.97, 114.97 |
| unit_mismatch_pct | tt | -0.22 | -0.04 | 0.00 |
| A0 high and low at count 31, ps | tt | 604.7, 645.2 | not printed | 660.5, 589.5 |
| first A0F rise, ns | ss_hot | 5.78 | 6.88 | none within 11.25 ns |

Runs: `signoff sim signoff/dll.toml lineunit --corner C --samples 0`, schematic. Not kept: the held
fall line at count 31 passed no edge to A0F at ss_hot. At tt the change lengthened A0's high pulse,
the same way as attempt 4 did at ss_hot (724.6 against 673.4 ps there), so the wider device pushed the
full-count line further toward the loss of the clock.
