# Duty by count, attempt 1: the entry unit holds the node above the entry

The lines handed on 51.41 % at count 9 and 47.63 % at count 10 in a study deck of both lines, their
receivers and clock buffers and SUM on an ideal 1.639 V VREG (tt, schematic, cells of 503170e). The
split did not come from the entry polarity. The node above the entry floats in hold, and the rise and
fall lines start with opposite levels there (ICLK low, ICLKB high at the operating point). Through the
entry unit's forward data devices that level sets the load on the slow entry node. With both lines'
node above the entry tied to ground through 10 kohm the same deck gave 50.06 and 49.94 %.

We let the entry unit hold that node: a series pair on each unit's fwd_n (gates TL and TRB, used in
even units) and on its fwd_p (gates TLB and TR, used in odd units), the unused pair tied off. The TL
device sat next to the internal node.

| Figure | 503170e | Attempt 1 (b2aa718) |
|---|---|---|
| Lines' duty at count 9 and 10, study deck, % | 51.41, 47.63 | 50.09, 49.94 |
| duty_pct (count 16, worst of codes 0, 16, 31), % | 45.73 | 48.53 |
| lines, SUM, FINE duty at count 16, code 16, % | 48.15, 47.71, 46.43 | 50.44, 50.01, 48.75 |
| unit_fwd_ps, unit_bwd_ps | 115.24, 115.50 | 115.64, 119.95 |
| unit_mismatch_pct | -0.22 | -3.60 |

Runs: `signoff sim signoff/dll.toml line --corner tt --samples 0` and `lineunit --corner tt`, schematic,
the line bench still at count 16 alone. Not kept, because the backward unit came out 3.9 % slower. In
hold a disabled forward inverter passes part of each AR edge onto fwd_n or fwd_p, and the TL device of
every unit below the entry was on and hung its series node there.
