# Phase detector

The detector (`cells/det.sp`) compares REF and FB at every REF rise. A sense amplifier takes whichever
input rises first, a set-reset latch holds the result through the precharge, and a retiming flop hands
it to the logic one cycle later. EARLY is high when FB rose first.

## Retiming

The logic reads EARLY on LCLK in about ten places, so EARLY must be settled and single-valued whenever
LCLK rises. The latch alone settles up to about 700 ps after the REF rise at ss_hot for a decision near
zero skew, while LCLK follows that REF rise by the ICLK buffer plus 530 to 590 ps. We therefore retime
the decision and never route the latch to the logic.

- The flop (`det_retime`) is a static master-slave flop with transmission gates. ICLK drives one device of
  every gate and a local inverter drives the other, so the slave opens as ICLK rises and EARLY is one gate
  behind the slave node.
- It takes the decision of one REF rise at the ICLK rise one cycle later. That edge leaves most of a
  cycle for the latch to settle, and the next decision reaches the flop no sooner than 194 ps after it
  (ff_cold).
- One loaded inverter (about 20 fF) sits in front of the flop. Its weak pull-down holds back the
  REF-first edge, which is the fast one at ff_cold.
- The dummy detector on RX_B carries the same stage on ICLKB, so both clock lines see the same load.
  The two stages add 0.040 mW at tt, 0.018 in the detectors and 0.022 in the clock buffers (power bench
  at tt, schematic: 9.210 mW on e4aa089 against 9.170 on 503170e). ICLK rises 1.5 ps later and its
  edge is 1.9 ps slower (rx bench at tt, same two commits), equally on ICLKB.
- The XSPICE model and the logic bench's loop model carry the cycle of latency. After an acquisition
  the read tick sees the decision of the REF rise at R_c + 2. That is the first held edge at k = 1 and the
  MUX edges at k = 2 (`doc/acquisition.md`). The first SAR step therefore waits a tick after the
  read in every part (`doc/logic.md`). With the step on the read tick the 40-cycle loop at tt did not
  lock (`doc/failures.md`).

The ICLK rise one cycle after the deciding REF rise is the only CK edge that suits. The ICLK fall after
that REF rise comes 625 ps plus the ICLK buffer after it at 800 MHz, less than the 0.1 ps decision time
at ss_hot plus the flop's need. Any later edge finds the next decision in the latch.

## Margins

The det bench (`benches/det_search.sp`, `benches/det_alternating.sp`, combined by `scripts/det_bench.tcl`)
measures the flop's own need at the corner and the decisions' times at the flop's input.

- The need is found by search on copies of the stage, clocked by ICLK. A trial passes when both data
  edges are taken and each leaves within 10 % of the clock-to-output time of a copy with about 700 ps
  of setup and hold. The need is the larger data-to-clock time of the two edges at the last pass.
- The setup margin is the data input's edge to the ICLK rise that takes it, less the setup need. It is
  taken FB-first and REF-first at 1 and 5 ps at 800 and 533 MHz, and at 0.1 ps from the flip point at
  800 MHz, where the decision is slowest.
- The hold margin is that ICLK rise to the next decision's edge at the data input, less the hold need,
  over the same cases apart from 0.1 ps.
- Rows `early_setup` and `early_hold` take the worst case at the corner, at least 100 ps each. A wrong
  retimed decision in those cases fails both.

Figures from the det bench on commit 714c011 (schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Decision time at 0.1 ps from the flip point, ps | 482 | 701 | 323 |
| Flop setup need, ps | 201 | 281 | 162 |
| Flop hold need, ps | -14 | -19 | 7 |
| Worst setup margin (`early_setup`), ps | 547 | 219 | 749 |
| Worst hold margin (`early_hold`), ps | 313 | 516 | 187 |
| ICLK rise to EARLY, ps | 178 | 252 | 125 |
| Detector offset (`det_offset`), ps | -0.41 | -0.53 | -0.30 |

The worst setup case is always the 0.1 ps decision at 800 MHz, and the worst hold case the REF-first
decision at 5 ps after an FB-first one. At ss_hot EARLY is settled 252 ps after ICLK, about 280 ps
before LCLK rises (530 ps at ss and 100 C, `doc/acquisition.md`), which leaves that much for the
logic's input path and setup. The routed logic's own timing is not run yet.

The hold case assumes that consecutive decisions differ only near zero skew. Far from lock a decision
can start at an FB rise well before REF, but FB then leads by the same amount on both cycles and the
latch does not move. FB moves only after a code change at an LCLK tick, seven cycles before the next
read.
