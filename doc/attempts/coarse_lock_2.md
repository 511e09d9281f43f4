# Coarse lock, attempt 2: VREG at the operating level

The blocks decks and the loop now start VREG where the follower carries the lines' current at the
operating count. The rail is flat through the run, and the count read then shows the acquisition's
own offset.

| Corner | Count read / needed in the loop | Coarse lock, cycles |
|---|---|---|
| tt | 9 / 10.2 | 6 |
| ss_hot | 3 / 4.1 | 6 |
| ff_cold | 3 / 3.0 | 3 |

Runs: `make loop CORNER=tt`, `CORNER=ss` and `CORNER=ff` on commit 42b25a7 (schematic, 800 MHz,
+300 ps, 2026-12-20). The needed count is the one the held line shows at fine code 16 after the
acquisition. At tt and ss_hot the run is 40 to 50 ps short, so the read is more than one unit low.
