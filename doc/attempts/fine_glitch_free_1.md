# Fine glitch-free code change, attempt 1: latches per banked node and a plate reset pulse

The row asks that every rising and falling edge after a code step of 1 or 17 LSB, at eight phases of
the clock, lands within 10 ps of its two codes' edges. The first bank took its code early in the
stage 1 fall, so plates switched while edges were still on their way. Each banked node now has its own
latches: stage 1's follow the code while stage 1 and IN are low, stage 2's copy them while stage 2 is
high. A short pulse at the start of each rest resets the open plates, which leak toward their switch
rail at 110 C. The stage 2 sense threshold was raised (PMOS 3.36 to 6 um, NMOS 0.64 to 0.42 um).

| Corner | fine_glitch_ps | fine_glitch_free |
|---|---|---|
| tt | 0 | 1 |
| ss_hot | 52, then 16 with the raised threshold | 0 |
| ff_cold | 0 | 1 |

Runs: `signoff sim signoff/dll.toml fine --corner C`, 2026-12-20, schematic. At ss_hot neither banked
node finishes its swing in a half period and the stage 1 reset pulse peaks at 0.25 V, so the
remaining error follows the unsettled nodes (doc/failures.md, fine bank).
