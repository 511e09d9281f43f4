# CI run time, attempt 1: side-by-side decks, shared ngspice slots and a lighter blocks stage

The clean-clone run of cd86085 took 115 minutes and 502 CPU-minutes. A profile at tt, one thread a run,
showed the blocks stage at 20 CPU-minutes and run nine times (blocks bench, its planted fault and the
loop's own first stage), the det bench at 10 with its five alternating channels simulated inside each of
nine search runs, the fine bench at 8 with twelve static banks kept through the code-step run, and each
line run at 6.

We made these cuts:

- det and fine benches split into decks that run side by side, each holding only its own circuits
  (`benches/det_search.sp`, `det_alternating.sp`, `fine_static.sp`, `fine_steps.sp`);
- the line bench ends each code's run after its last timed edge;
- the blocks stage lets the count-0 open loop serve as the model fit's path deck, runs a lighter first
  pass and trims its fit decks and model runs (about 1210 to 595 CPU-seconds a run at tt, row figures
  within 0.03 %);
- every ngspice run takes one of a machine-wide set of slots, one a core, queued by priority (loop, then
  blocks, then the rest), so signoff can start ten benches at once without filling the memory.

| Clean-clone `.ci/run` | ci_minutes | ci_cpu_minutes |
|---|---|---|
| cd86085, before | 115 | 502 |
| a464e44 | 53.0 | 382 |
| 8667c66, idle machine | 51.7 | 392 |

Device bypass (the linebuf bench's ripple figure fell from 12.5 to 8.3 ps) and a 20 ps line step (duty
+0.3 %) were tried and not taken (`doc/failures.md`). The aims of 45 minutes and 250 CPU-minutes were not
met. In the run of 8667c66 the line bench took 145 CPU-minutes, the loop bench 112 (its two decks 84,
its blocks stage 28), linebuf 32, the blocks bench 31 and the fine-bank fault 28.
