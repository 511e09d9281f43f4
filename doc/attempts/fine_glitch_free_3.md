# Fine glitch-free code change, attempt 3: four banked nodes with restore pairs

A second four-node bank was built to avoid the faults of attempt 2. A restore inverter pair ahead of
every banked driver gave each node a sharp input, every latch followed C directly (a partly taken code
still gives an edge between the two codes, because each node weighs a monotonic share of the code),
and each take window opened once its node had passed the next gate threshold and closed on the node
ahead. Open plates were held at their switch rail for the whole window in place of the reset pulse.

| Corner | fine_glitch_ps | fine_settle_ps | fine_range_ps |
|---|---|---|---|
| tt | 0 | 0.69 | 349 |
| ss_hot | 145 | 130 | 550 |
| ff_cold | not finished | | |

Runs: `signoff sim signoff/dll.toml fine --corner tt` and an ngspice copy of the same deck at ss_hot,
2026-12-21, schematic. At ss_hot the bank delay exceeds a clock period, so the stage 2 and stage 4
take windows barely open at code 31 and those latches never take the new code. The code-0 delay also
rose from 270 to 694 ps there. Not taken in.

The analysis of the three attempts points at the same limit: at ss_hot the bank's range (over 400 ps)
is a large part of the 625 ps half period, so a banked node has little rest in which to switch plates.
A bank with less range at ss_hot (the row needs 1.3 slow units, about 182 ps, at every corner) or one
that switches only between edges of a divided clock would have to follow; neither is built.
