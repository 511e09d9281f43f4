# Fine glitch-free code change, attempt 2: four banked nodes

A quarter of the plates sat on each of four banked nodes (bit 0 on the first two), one latch rank per
node, so each node reaches its rail within the half period. The first edge after steps of 1, 8 and
17 codes then stayed within 0.5 ps of its settled edge at tt and 0.2 ps at ff_cold, but the glitch
row failed:

| Corner | fine_glitch_ps | Note |
|---|---|---|
| tt | 15, and 50 once the ranks closed on the node ahead | ranks copying the rank before them switched during their nodes' edges |
| ss_hot | 285 and 241 | a node rests for about 300 ps at code 31 |
| ff_cold | not reached | the range fell to 150.7 ps with 1 um plates |

Runs: scratch copies of the fine bench, 2026-12-20, schematic. The bank current at code 16 rose from
358 to 529 uA at tt. Not taken in.
