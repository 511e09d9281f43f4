# Duty, attempt 7: the holding pairs in the whole loop

The entry unit's holding pairs (attempts 4 to 6) were merged with the retimed detector and the new
TRACK deck and run in a clean-clone CI run of cec81af (schematic, stopped after its loop and line
benches). The line bench met the duty row at every corner, and the loop at tt did not lock.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Line bench worst duty (counts 16, odd, even), % | 48.27 | 46.22 | 48.62 |
| Loop: count read / count needed | 11 / 9.65 | 3 / 2.8 | 3 / 2.6 |
| Loop: lock, cycles | 999 | 27 | 18 |
| Loop: loop_duty, % | not measured | 48.91 | 48.93 |

At tt the launch (12.4603 ns) and the freeze (13.5089 ns) came where the runs of each change alone put
them, and those runs read count 9. The capture read two bits beyond the forward front as passed, and the
SAR, which now starts a tick after the read, had not ended by cycle 40. The holding pairs were taken out
so that the lock rows hold. They come back once the capture's stale bits beyond the front are found
(`acquisition_centring`, W3).
