# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from the
schematic unless marked as model figures.

## Line regulator

- **Follower in triode.** With L = 0.5 um and only 0.2 V across it, the native follower ran in triode and
  rejected 20 MHz ripple by only 15 to 22 dB, even with 60 to 100 pF on VREG. Fixed with L = 0.55 um (close
  to weak inversion) and 130 pF of MIM decoupling, which gives 21.7 dB at worst (vreg bench, ff_cold).
- **Native device model range.** A single nfet_03v3_nvt wider than 101 um, or with L outside 0.5 to 0.908 um,
  stops ngspice with "could not find a valid modelname". The follower uses fingers and m instead.
- **Slow settling in the bench.** The first bias figure at ss_hot (7 uA) was taken while VREG was still
  settling. The measurement windows moved to 180 to 200 ns, and loop decks preset VREG and its filter node.
- **Sized for a lighter load.** Both lines at full count draw about 1.5 mA, not the 0.65 mA that the follower
  was sized for. On the settled VREG the held line at count 31 lost the 800 MHz clock at ss_hot after about
  20 units (VREG 1.41 V), so the linebuf bench saw no DLLCLKT edge. A second 96 um follower device holds
  VREG at 1.59 V (tt) and 1.50 V (ss_hot) at 1.5 mA. Alone it lowers the rejection at 20 MHz to 17 to 18 dB,
  so 490 pF of thin-oxide NMOS now sits under the MIM plates and brings it to 28 dB at every corner (AC
  analysis of the cell with a 1.5 mA load, schematic). VREG now settles with a time constant of about 20 ns
  at full load and longer at light load, so the vreg bench takes its figures from 380 ns.
- **Too low for the held line at full count at ss_hot.** Two follower devices settled at 1.473 V
  under both lines at count 31 (lineunit, ss_hot), just under the level at which the held line keeps
  the 800 MHz clock (Delay line, below). A third 96 um device lifts VREG at count 31 to 1.515 V at
  ss_hot, 1.598 V at tt (1.564 V before) and 1.687 V at ff_cold (lineunit). The rejection at 20 MHz
  falls to 24.1 dB at ss_hot, and supply_ripple reads 25.7 ps there (linebuf, ss_hot).

## Divider and sequencer

- **Setup miss at ss_hot.** Clocked straight from CLKB, the sequencer never raised SEL at ss_hot, because
  FWD arrives about 330 ps after CLK and then crossed a stack of three minimum devices. The stack was doubled
  and the reset device removed from the small flop's first stage.
- **FWD/BWD skew of 40 to 84 ps.** The flop's rise and fall paths differed by one stage. Fixed by trimming the
  third-stage pull-down, removing the reset devices from that stage and adding dummy loads (skew now at most
  2 ps, div bench).
- **Over the power budget.** The first version drew 93 uA. Separate FWD/BWD buffers were dropped and a static
  latch replaced a third clocked flop (now 76 uA at tt).

## Output path

- **Voltage coefficient of the extra-high poly resistor.** res_xhigh_po_0p35 gave a false operating point
  and "timestep too small" in the replica's bias divider. The divider uses res_high_po_0p35.
- **Narrow devices tracked badly.** Devices scaled to 1/8 width lagged by 14 ps through the narrow-width
  threshold shift. The output buffers are now m = 8 copies of the replica's unit devices.
- **Pass-gate split at the replica tree end.** It loaded the far end and broke tracking (11.7 ps at ss_hot).
  Replaced by a lower-fanout pre-driver on the OUTN side.
- **Replica delay.** A three-stage pre-driver at the tree end made the replica 450 ps at tt. The output-stage
  copy now drives from the far end directly (323 ps at tt).
- **Output buffer edges drifted apart at taper 6.** With the replica's first-stage unit at the kit's
  minimum n width (0.42 um), DLLCLKB fell 24 ps before DLLCLKT rose at ss_hot and 11 ps after it at
  ff_cold (outbuf bench). The slow edge into the last stage let the p/n strength ratio of each corner
  show. The first stage now drives the last at fanout 2.3 (-3.2, -6.1 and -2.4 ps at tt, ss_hot and
  ff_cold). The replica's OUTN flip n device was trimmed from 0.6 to 0.55 um at the same time, so
  OUTP and OUTN stay within 3 ps (replica bench).
- **RX_R behind RX_T on the replica's edge** (R21). With eight scaled legs the pad edge into 0.25 pF was
  RC-shaped and 95, 148 and 64 ps (20-80 %) at tt, ss_hot and ff_cold, and RX_R ran 10.3, 16.0 and
  5.1 ps behind RX_T. In scratch copies of the rx bench a CK ramp of 96 ps cost RX_T 6 ps at tt and an
  RC-shaped CK edge of 101 ps cost 17 ps, so the receiver answers to the tail of the edge as well as to
  its length. Shorter load resistors or a doubled input pair moved all three receivers together and
  left the gap at 10 ps. A stronger single pre-driver could not sharpen the leg gates from the slow
  tree end without loading it (the far node 20 ps later at m = 12). A pair skew shows up in RX_R too,
  about 0.2 ps per ps, and a late OUTN costs more. The replica now has sixteen legs behind a
  three-stage taper and a four-stage complement at a sixteenth of the load, which holds the pair within
  1.3 ps. RX_R now lags by 2.6, 5.4 and 0.5 ps, the replica is 26 to 37 ps slower (0.379 ns at tt) and draws 11 to 14 %
  more (rx and replica benches, `signoff sim signoff/dll.toml rx --corner tt`, and ss_hot, ff_cold,
  2026-12-21, schematic). The 3 ps goal is still missed at ss_hot, where the edge is 88 ps. Stronger
  legs would close it but break the 15 % current budget at ff_cold, and replica_ns in the blocks bench
  at ss_hot is already 0.993 ns against 1.0 (`signoff sim signoff/dll.toml blocks --corner ss_hot`,
  2026-12-21, schematic).

## Behavioural model

- **A second Icarus d_cosim instance is refused** ("This VVP simulation has already run and can not be
  reused"). The model's divider and sequencer are XSPICE gates.
- **Reset at time 0 never reached the logic,** because initial input values carry no edge. The reset is a
  short pulse after time 0 in the model and in the loop bench.
- **adc_bridge timing.** Converting the CK crossing with a bridge put some edges up to 0.5 ps late. The
  model's digital CK comes from a d_osc with its phase set from the CK source.
- **dac_bridge ramps of 1 fs** distorted the crossings by about 0.5 ps. The model uses 10 ps ramps with the
  probes tapped 5 ps early.
- **XSPICE delays below 1 ps are refused.** Every path's buffers are shortened by its gate count.
- **Icarus 13:** `$isunknown` on a concatenation wider than 32 bits returns 1 when every bit is known. Tests
  avoid that form.
- **Window sampled at the wrong time.** The launch flop sampled WIN on the FBB rise and added the launch
  delay only to its output, so an FB edge accepted at the end of the window launched after the freeze and
  the capture read count 0 from the launch flag alone (R13 in the model). The flop is now clocked by FBB
  delayed by t_launch = t_entry + t_sum - t_mux - t_u_fwd/2, so it accepts exactly the edge whose run is
  0 to tCK, and k follows from the window.
- **SUM and MUX in series.** The model passed the SUM latch through the MUX delay, while in the cell both
  drive Q side by side, so the fit could only lump SUM into t_mux (t_sum = 0). t_sum now runs from A0 to
  Q and t_mux from ICLK to Q, each fitted on its own path.
- **Edge at the freeze.** When the lines leave forward mode with ICLK high, the entry gate passes the rest
  of that ICLK pulse into the line, and its rising edge reached SUM after the release and left as an
  output edge. SUM is now released on the first ICLK rise entry after the acquisition.
- **One drift delay for a whole run.** XSPICE delays are fixed, so a drift of T_fixed is a six-bit bank
  like FINE in the MUX-to-FINE path, whose code steps at CK rises and is applied on the bank's own output
  fall. Each bank stays under half a period, so no edge is in flight when its code changes.
- **One output edge with the new fine code and the old count at each handoff** (still open, model figure).
  FINE takes its code on the first output fall after LINE_R's load, as the architecture orders it. When
  the hold path from ICLK to the FINE output is longer than tCK (about 1.8 ns at tt, count 11, 800 MHz),
  that fall belongs to an edge that entered a cycle before the load, and the rising edge behind it still
  runs on the old count. That edge leaves one unit off: +98 ps at tt and up to -163 ps at ss_hot in the
  drift cases, for one cycle, without a loss of LOCK. The model keeps the order as designed, so the drift
  figures show it. A fix must tie the code to the edge that entered after the load, for example by
  counting the falls still in flight or by passing a marker through LINE_F.
- **First SAR step taken before the first held edge** (still open, model figure). ACQUIRE reads the
  capture and takes the first SAR direction from EARLY on the same LCLK tick. At ss_hot and 800 MHz
  (k = 2, count 4 to 5) that tick comes about 0.7 cycles before the first held replica edge, so EARLY
  still holds the detector's idle decision (late), the code goes to 8 instead of 24, and the SAR ends
  70 ps short (`make model CORNER=ss PRESET=300`). From reset the loop then needs 105 cycles at 800 MHz
  against 57 to 65 elsewhere, within the 400 of the specification. A fix in the logic is to take the first
  SAR decision one tick after the capture is read.
- **Comparison fails on cycles with an output edge in one run only** (model_dev_ps = 999 at all three
  corners, loops and fits of 2026-12-20). The transistor loop holds SUM reset from the SEL switch, a cycle
  later than the architecture, so one more hold-path edge leaves before the acquisition. Its acquisition
  also reads one unit less than the window rule at ss_hot (3 for 4) and ff_cold (3 for 4), and at tt it
  takes k = 1 (count 0) where the rule gives k = 2 (count 12). Over the cycles that both runs have, the
  worst differences are -14.0, +171.2 and -47.7 ps at tt, ss_hot and ff_cold. The comparison is expected
  to pass only once the redesigned acquisition lands.

- **Lock from reset missed at ss_hot and 800 MHz** (model figure). With the parameters that the
  loop benches of 6c81dbc fitted (lighter receivers, VREG at the operating level), the model from reset
  settles dithering between -15 and -28 ps and never stays inside the 25 ps window, so
  `lock_reset_800` reads 499 cycles at ss_hot (122 in the previous revision; the CI run of 9a34bef gave
  the same). RX_R lags RX_T by 16 ps there and a fine step is 13 ps, so whether the lower code falls
  outside the window depends on where the code grid lands. Dropping the model's half unit of centring
  made 533 MHz miss too. The replica's sharper output stage brought RX_R within 5.4 ps of RX_T at
  ss_hot, and the model then locks from reset in 132 cycles there (CI run of b7b5e73).
- **Model read one count above the cells at tt.** With half a forward unit of centring the model read
  10 where the cells read 9 (needed 9.5), and model_dev_ps was 141 at tt (loop on commit a858583).
  The model no longer centres, and tt gives 51.5 ps. At ss_hot and ff_cold the cells now read 0.2 to
  0.45 unit above the run's whole units after the window gate, so the two read different counts there
  (326 and 999 ps, open, `acquisition_centring`).

## Blocks bench

- **Independent circuits in one deck.** The first blocks deck held five lines, the open loop and the fine
  bank side by side. Every edge in any of them cut the time step for all, and the deck had not finished
  after 10 minutes. The blocks bench now runs four decks side by side, each with its own time steps.
- **Delays taken modulo the clock period** (R15). `replica_ns` was the FOUT-to-FB delay modulo tCK, so a
  replica path of 1.25 to 2.25 ns would have printed 0 to 1.0 ns and passed replica_delay. `line_full_ns`
  was moved to within half a period of count 0 plus 31 backward units, so line_reach was not measured on
  its own. Each delay is now timed from the edge that caused it. The decks start quiet, the first effect
  after the first cause belongs to it, and later edges pair by order. A lost or extra edge, or a delay
  over its limit (2·tCK for the replica), stops the bench. At tt the figures did not move (replica 0.6538
  ns, line_full 3.3563 ns, `signoff sim signoff/dll.toml blocks --corner tt`, 2026-12-20, schematic), so
  the old forcing had picked the right period there.

## Delay line

- **Forward and backward units 6.2 % apart at ss_hot** (line bench, R3). The entry pass devices were single
  n and p devices on the line node; they cut off at a threshold that moves with the corner, so the two
  directions saw different node loads. The node side of each entry path is now a full transmission gate and
  the n pass device was trimmed (mismatch -0.5 % tt, +0.4 % ss_hot, -0.7 % ff_cold, line bench).
- **Edge-to-edge memory at 110 C.** A disabled low-Vt enable device leaked its internal node away, so each
  edge's delay depended on the one before. The enables are standard Vt; only the data devices are low Vt.
- **Gated entry clocks on VREG were too slow.** Line16 has no VDD port, so NAND and NOR gates that
  gated IN and INB for each group of four units ran on VREG. The entry then saw a 1.6 V clock with slow
  edges, and count 0 took 274 ps instead of 83.5 ps at tt (scratch deck of the line bench, schematic).
  The groups now take IN and INB through pass gates, decoded from T(4g) and TB(4g+4), which keep the
  full clock swing. Count 0 takes 140.7 ps at tt (line bench).
- **Wide pass gates gave the saving back.** Every group's pass-gate junctions stay on IN and INB, so
  n and p pass devices of 3 and 6 um kept 88 % of the ungated clock load of one line at count 12 (tt,
  clock drivers' current in a scratch deck of the line bench). At 1.5 and 3 um the line's share fell
  from 267 to 152 uA, and the entry is about 60 ps slower at tt.
- **Backward units slower with the gated entry clocks.** Once the entries below the selected one stopped
  following ICLK, the backward unit came out 0.3 % slower at every corner and the mismatch reached
  -0.92 % at ff_cold. The entry's np device was widened from 0.43 to 0.50 um, which loads the forward
  run alone (mismatch -0.24 % tt, +0.66 % ss_hot, -0.47 % ff_cold, line bench).
- **Floating line nodes at mid-rail with the gated entries (open).** Units above the entry leave their
  line nodes floating in hold. The old line held them at clean levels (1.72 and 0.58 V at tt) through
  the leakage of the odd entry p devices from INB at VDD. With the disabled odd clocks clamped to VREG
  they settle near 0.8 V, and the sense gates on them draw 25 uA more from VREG per line at count 12
  (tt, scratch deck of the line bench). Holding the disabled odd clocks at VDD from the T and TB lines
  restored the levels and the current, but a count load 400 ps after an ICLK rise then left an 83 to
  144 ps pulse at A0 (old line 507 ps, VREG clamp 361 ps), and the cause is not isolated. The VREG
  clamp is kept, since the present capture loads at that phase.
- **Held line at count 31 lost the clock at ss_hot.** The cause is not a fixed rise and fall
  imbalance, which cancels over each pair of inverting units, but the amplification of the duty
  error at the entry. The entry node A31 is driven through three pass stages in series and swings
  only from 0.15 to 1.29 V. Its high pulse is 650 ps at a VREG of 1.47 V and 610 ps at 1.55 V. At
  1.47 V the backward units lengthen the high pulse at the odd nodes by 18, 21, 34, 62 and 129 ps
  over successive hops of six units. The even nodes then no longer reach the rail (A2 peaks at
  1.39 V), and A0 is high for only 328 ps of the 1250 ps period. At 1.45 V the pulse dies before A8.
  At 1.55 V the same units shorten it by 128 ps over 30 units, with no growth. These figures come from a study deck with VREG on an ideal source, made only to
  find the mechanism (ss_hot, schematic). Driving the n2 gate of unit 31 from VDD rather than VREG
  lengthened the entry pulse to 675 ps and lost the edge before A2, so the entry is unchanged and VREG
  was raised instead (Line regulator). At 1.515 V the narrowest pulse at A0 is 578 ps, 92.5 % of the
  half period (lineunit, ss_hot).
- **Forward and backward units 2.5 % apart at ss_hot (open).** With VREG at 1.515 V the forward unit
  is 163.2 ps and the backward unit 159.2 ps at ss_hot (lineunit). At 1.474 V they were 171.6 and
  169.3 ps (+1.4 %). At tt and ff_cold the mismatch stays within 0.5 %. The backward figure is timed
  on falling edges of the held line, whose duty moves along the line, so part of the difference may
  come from the bench and not from the units.
- **Duty spread of the two lines (open).** With mismatch on the devices of both lines only, 20
  samples at tt and count 16 put the spacing of the A0R and A0F rises at 50.65 % of the period with a
  sigma of 1.23 %, so 3 sigma is 3.7 % against the 2 % budget for the two lines. That is 15.4 ps of
  sigma for the difference, 10.9 ps for each line and 2.6 ps for each of its 17 stages (16 units and
  the entry). The deck was a study deck: receivers, clock buffers, regulator, launch, capture gates
  and SUM at nominal, no mismatch outside the lines. The data devices have the largest threshold
  spread in the unit by the kit's mismatch coefficients (low-Vt n device of 1 um 14.1 mV, p device of
  2.5 um 9.6 mV, n enable 7.5 mV, p enable 6.2 mV) and set most of each edge's delay, so they are
  taken to dominate. That ranking is an estimate, not confirmed by runs with one device group
  switched on at a time. The budget needs the sigma cut by 1.85, which is 3.4 times the gate area on
  those devices. They hold about two thirds of each line node's capacitance (estimate), so the lines'
  current would grow about 2.6 times, from 1.10 mA for both lines at count 16 (tt, study deck), far
  beyond the 0.76 mW left under the power row. No device was resized.
- **Duty split by the count's parity** (R28). The node above the entry floated in hold and kept the
  level that the operating point or the line's history had left there. Through the entry unit's
  forward data devices that level sets the load on the entry node, which the clock reaches through
  three pass stages, so the entry edge moved with it. The rise line starts with ICLK low and the fall
  line with ICLKB high, so the two lines held opposite levels there and handed on 51.41 % at count 9
  and 47.63 % at count 10. With both lines' node above the entry tied to ground through 10 kohm they
  gave 50.06 and 49.94 %, and other starting levels on the floating nodes moved count 9 from 51.41 to
  50.11 %. The split therefore came from the lines' state, not from the entry polarity. Holding that
  node at its idle level in the entry unit (even units low, odd units high) made count 9 read 50.08 %
  from either start, but those holding pairs were taken out again (last entry of this group). All figures from a study deck of both lines, their receivers and clock buffers and
  SUM on an ideal 1.639 V VREG (tt, schematic, cells of 503170e and of c847bd0).
- **The first holding pair slowed the backward unit by 3.9 %** (lineunit, tt, b2aa718). In hold a
  disabled forward inverter still passes part of each AR edge onto fwd_n or fwd_p before AL switches,
  so every capacitance on those nodes loads the backward run. The first pair had its TL device next
  to the node, which is on in every unit below the entry, and every unit carried both pairs. The
  backward unit went from 115.50 to 119.95 ps and the mismatch from -0.22 to -3.60 %. The device next
  to the node then became the one gated by TRB or TR, which is off below the entry, each unit carries only
  the pair it uses, and the entry's pn device is 0.6 um in place of 0.7 um (114.96 and 115.00 ps,
  -0.04 %, c847bd0).
- **A count loaded into both lines at once settled slowly** (line bench, tt, c3996ea). After the
  switch from count 16 to 9 DLLCLKT read 49.64 % in the first timed cycle and 48.56 % in the fourth.
  The lines start the new count from opposite states, and in the fall line the node above the new
  entry started at the wrong level and took about six cycles to reach it through the minimum holding
  pair (study deck: 49.24 % in the first cycle, 50.06 % after seven). The bench now loads LINE_F half
  a period after LINE_R, the order that the architecture gives the capture, and the study deck then
  reads 50.08 to 50.13 % from the first cycle. In the whole bench the lines still settle over about three
  cycles and then follow VREG, which climbs 6 mV toward the smaller load's level within the segment.
  The capture still loads both lines at once (R10, `handoff` in `signoff/pending`).
- **Late first A0F rise in the lineunit bench at ss_hot** (c847bd0). With the holding pairs the fall
  line's first A0F rise came at 6.88 ns, so the two metered cycles after it ended 0.5 ps past the
  10 ns current run and the bench stopped. The current run was stretched to 11.25 ns, and is back at
  10 ns with the pairs taken out. The rise came at 5.78 ns before, so the held line passed its first
  edge a cycle later (next entry).
- **Held line at count 31 closer to losing the clock at ss_hot (open).** With the holding pairs the
  narrowest A0 pulse at count 31 fell from 92.5 to 84.1 % of the half period (A0 high 724.6 against
  673.4 ps) and the fall line passed its first edge to A0F a cycle later (lineunit, ss_hot, f979606
  against 503170e). The entry unit's holding pair turns on one data device of the forward inverter, so
  the entry node carries its channel on one of its edges, and the held line amplifies the duty error at
  its input (above). A wider falling-edge device n2 in odd units (1.0 in place of 0.85 um) lost the
  clock at ss_hot altogether, and pn back at 0.7 um delayed the first edge by four cycles
  (doc/attempts/duty_5.md, duty_6.md). Neither was taken in, and the margin at full count was not
  restored.
- **Holding pairs taken out: the acquisition at tt read two counts high** (CI run of cec81af, stopped
  after its loop runs, schematic). With the holding pairs and the retimed detector together, the tt
  loop's capture read count 11 where the held line needs 9.65, with the launch at 12.4603 ns and the
  freeze at 13.5089 ns, the same edges as in the runs of either change alone, which read 9. The SAR
  had not ended by cycle 40 (final code 10, error +33.6 ps), so the loop did not lock (lock 999, against
  35 with the retiming alone). ss_hot and ff_cold locked in 27 and 18 cycles, and the line bench read
  48.27, 46.22 and 48.62 % (duty met at three corners). The capture's AND chain cleans only bits cut
  off from unit 1, so the two extra bits are levels beyond the forward front that already read as
  passed; their source is not found (review finding W3 already saw the acquisition read high at tt).
  The pairs were taken out so that the lock rows hold, and the parity split is back
  (`duty_by_count`).

## Phase detector

- **Wrong first SAR decision.** The first detector used master-slave latches behind its set-reset latch;
  EARLY settled after the logic had sampled it on the first tick. The latches were removed and EARLY is the
  buffered set-reset output, settled 235, 325 and 474 ps after the REF rise (ff_cold, tt, ss_hot), while LCLK
  samples 430 to 830 ps later (det bench).

- **Latch output driven twice (R16).** Node qb was both the output of the NOR latch half and of the
  inverter from q, so on an FB-first decision the two fought. The inverter now drives its own node (qn),
  EARLY is taken from qn, and qb carries an equal unused inverter so both latch halves see the same load.
  The det bench now alternates FB-first and REF-first decisions at 2 to 5 ps on every cycle and finds the
  flip point by search after a decision each way: no wrong decision, offset within 0.06 ps and no
  measurable hysteresis at tt, ss_hot and ff_cold.
- **EARLY rise slower than its fall.** After the fix the FB-first decision still reaches EARLY 48 to 65 ps
  after the REF-first one (360 against 295 ps at ff_cold, 498 against 433 ps at tt, 725 against 677 ps at
  ss_hot, with 15 fF of logic input on EARLY). The FB-first path passes one more NOR stage (qb falls, then q rises), which no
  single-ended output of this latch avoids. It is not fixed. The decision itself does not depend on the
  direction.

- **Retiming flop too slow to EARLY.** The first retiming flop (R24) made both clock phases with two
  inverters from ICLK and drove EARLY three gates behind the slave's transmission gate. ICLK to EARLY
  was 302 ps at tt (det bench at tt on the tree before b8dfc82, schematic), which leaves little of the
  530 ps by which LCLK follows ICLK at ss. ICLK now drives one device of every transmission gate
  itself, and EARLY hangs one gate behind the slave node (178 ps at tt, 252 at ss_hot on 714c011).
- **Retiming flop hold thin without a delay.** With the latch buffer's output wired straight to the
  flop, the next REF-first decision reached the flop 149 ps after ICLK at tt, a hold margin of 111 ps
  against the flop's need (same run). The decision runs about 30 % faster at ff_cold (203 against
  287 ps at 5 ps, in a study deck of one detector at 1 and 5 ps outside CI on the tree before b8dfc82,
  schematic), so the row would have failed there. A loaded inverter with a weak pull-down now sits in
  front of the flop, and the hold margin at ff_cold is 187 ps (det bench on 714c011).

## Acquisition (capture, launch, sequencer)

- **Port name reused as an internal node.** The launch cell's latch node was named like one of its ports, which
  shorted the latch to FIRED. Internal nodes now never reuse a port name.
- **Window and HOLD timing.** The window latch opened on the wrong CK edge and HOLD fell before the window had
  closed, so the capture froze an empty line. WIN is a set-reset latch from one CLK rise to the next and HOLD
  falls 85 to 195 ps after the CLK rise that ends the window (div bench).
- **Capture unpowered in the top deck.** The top netlist passed its supply under the name VDD, which ngspice's
  parameter substitution replaced (below); the capture's latches floated. The top cell's supply is VPWR.
- **First held edge late** (coarse_lock). The capture set the count about 300 ps after the freeze, so
  the first edge in hold left with the old count and coarse lock took 4.1 cycles at tt. SUM is now held
  reset from 2.5 cycles before the window to the ICLK fall after it, so the first output comes from the
  next ICLK rise, which meets the count loaded from the freeze. At ff_cold (`make loop CORNER=ff`,
  2026-12-20, schematic) the error is within a unit 3.0 cycles after the CK edge that opens the window;
  the loop script still counts from the SEL rise, 1.5 cycles earlier, and prints 4.20.
- **Acquisition short at ss_hot** (lock_corners). In the CI loop run at ss_hot the feedback edge reached
  FBB at 11.02 ns, the launch pulled A0 down 535 ps later and HOLD fell 155 ps after the ICLK rise that
  ends the window, so the forward run of about 340 ps read count 3 where the open loop needs 4.4. The
  freeze was timed from the clock through the divider's HOLD gate alone, while the launch passed about
  eight gates and a MIM-loaded dummy, so the two ends of the run scaled differently with the corner.
  The freeze now passes a twin of the launch path (MUX copy, the same launch core, the capture's HOLD
  stages), and the launch carries copies of the entry and SUM gates; the dummy is gone. In a 16-cycle
  loop run at ss_hot (`LOOP_CYCLES=16 make loop CORNER=ss`, 2026-12-20, schematic) the acquisition reads
  count 4 with a coarse error of -51 ps at fine code 16.
- **Window closed at the wrong edge in the first twin.** The sequencer's CLOSE came out of two inverters
  from the active-low q4 flop, so it was high outside its cycle and the freeze twin fired on the first
  ICLK rise after its clear, with no launch (acquisition bench, tt). CLOSE is now one inverter from q4.
- **First twin left the freeze about 1.7 units late** (acquisition bench, tt, schematic; held path 1.6
  to 1.9 units long against the MUX path). The launch side had copies of the entry and of the launch
  core, but SUM's set gate and the capture's two HOLD stages had no twin, so t_SUM and the FE driver
  delay stayed in the run. The launch now carries a SUM copy into a Q-like node and a quarter-size copy
  of the capture's HOLD stages, both behind the WIN check.
- **Bench took the wrong A0 fall as the launch.** When HOLD rises the line leaves hold at its old count
  and A0 can fall once before the launch. The bench and `scripts/acquisition.tcl` take the launch as the
  first A0 fall from 100 ps before the FIRED rise on.
- **Port name reused again.** The new launch core had a port DRIVE beside its internal node drive, and
  ngspice folds case, so the output inverter closed a loop on the latch and the clear pulse could not
  reset the freeze twin (HOLD never rose in the first loop run at ss_hot). The port is DRIVE_IN.
- **Centring not yet within half a unit at ss_hot and ff_cold** (open). Two loop runs at ss_hot with the
  same launch and freeze times to 0.2 ps read 4 (from +300 ps) and 5 (from lock), and the acquisition
  bench at ss_hot reads 2.56 units as 3 and 3.88 units as 3, so the capture's reading of the node at the
  front depends on the line's prior state. At ff_cold the bench's error runs from 0.00 to +1.24 units
  at 800 MHz and +0.09 to +1.45 at 533 MHz, about 0.6 unit later than at tt (-0.20 to +0.41). All
  loop runs so far lock; the capture's sampling instant and the corner drift of the HOLD-stage copy are the next items.
- **Launch entry without the group pass gate** (after the merge with the gated line16). The hold path
  now reaches the selected unit through its group's pass gate, which made count 0 143 ps at tt where
  it was 83 ps, while the launch's entry copy still started at FBB. The launch side therefore lacked
  the 60 ps that the pass gate adds to the hold path, about half a unit at tt. The launch now passes a copy of the pass gate into a node loaded like the group's even
  clock (clamp, strap plate and the other even unit's entry) before its entry copy.
- **First SAR decision on a stale EARLY** (loop, after the merge with the new logic). The logic reads
  the capture and takes its first SAR decision at the same tick, and from reset that tick came one
  cycle after R_c, before the detector had seen the first held edge. At k = 2 the SAR then started the
  wrong way (ss_hot ended on code 15 instead of 19 in the model and the logic bench). LCLK now first
  rises two cycles later, so every read tick comes three cycles after R_c, and the fourth SAR decision
  of the 40-cycle run falls on cycle 32.
- **No lock at tt or ss_hot after the merge** (`make loop CORNER=tt` and `CORNER=ss`, 2026-12-20,
  schematic). At tt the acquisition read 11 against 10.82 needed, but the error then climbed by about
  2 ps a cycle to the end of the run, so the SAR ended on code 17 at +47 ps. At ss_hot the count read
  was 3 against 3.61 and the bank ended on code 31 at -67 ps. The drift was VREG drooping from a preset
  at its unloaded level (loop bench section); with VREG at the operating level both corners lock.
- **Count read one low, then one high** (loop bench at three corners, 2026-12-20, schematic). With VREG
  at the operating level the count read 9 where the held line needs 10.2 units at tt, and 3 where it
  needs 4.1 at ss_hot, while ff_cold read 3 for 3.0. The run came out 40 to 50 ps short at tt and
  ss_hot only, because the fine bank's nodes do not finish their swing within a half period there, so
  the first MUX-path edges after the switch leave the bank late. Two inverters of centring in the
  freeze (about 0.7 unit) together with the lighter clock buffers, whose ICLK-to-FBB difference adds
  about 0.15 unit, then read 11 for 9.7 at tt (fine code 1 at the end) and 4 for 3.3 at ss_hot, with
  coarse lock in 6 and 5 cycles (`signoff sim signoff/dll.toml loop --corner tt,ss_hot,ff_cold`, commit
  with the centring). The centring was taken out again. The fine bank's settling is the cause to remove
  (`fine_settling` in `signoff/pending`).
- **The count load lost to the keepers** (handoff bench, tt, schematic). With a kit flop
  (`sky130_fd_sc_hd__dfrtp_1`) on TD12, the 0.42 um jam gate and the uncut keeper settled at x_12 = 0.59 V
  with TD12 pulled down to 1.41 V, so the new count bit never set. The loop bench drives TD from
  dac_bridge outputs, which hid it. Each keeper now has a series device on both sides that LD cuts, and
  the LD buffers are twice as wide for the 64 added gates.
- **One edge with the new fine code and the old count at a handoff** (handoff bench, schematic, open).
  The logic moves the count and the code on the same LCLK tick. FINE takes the code on its next output
  fall, while the count passes the flop, the LD buffers, the jam and the T drivers and reaches both lines
  at once, 354 to 615 ps after LD. The first edge after the code change therefore leaves with the new
  code and the old count, as the model found, and the lines then change count wherever T12 lands in the
  ICLK cycle. Figures from `signoff sim signoff/dll.toml handoff --corner C` (2026-12-21, count 11 to
  12, code 31 to 20):

  | Corner | Code, count after ICLK rise (ps) | Edges against the start (ps) | Worst step (ps) | Missing | Worst duty (%) | Settled shift (ps) |
  |---|---|---|---|---|---|---|
  | tt | 667, 1199 | -108, +46 | 154 | 0 | 43.8 | +3.5 |
  | ss_hot | -311, 388 | -114, one edge lost, +84 | 1507 | 1 | 22.4 | +77 |
  | ff_cold | 491, 914 | -68, +9 | 78 | 0 | 46.6 | +11.3 |

  At ss_hot the code moved before the ICLK rise that the count followed, and the settled shift of
  +77 ps against an ideal of about -7 ps is not explained yet. The fix needs two parts, neither built.
  The capture should hold a register for each line, LINE_R's loaded on an ICLK fall and LINE_F's from
  it on the next ICLK rise. FINE should take its code only for the first edge that entered LINE_R after
  that load. The number of edges in flight between ICLK and the FINE output (one or two, depending on
  the count and the corner) can be latched at the load from two small counters, one on ICLK and one on
  the FINE output, and FINE then takes the code after that many more output falls.
- **Window shut late at ss_hot.** WIN came from the window latch through two inverters, four gates
  after the opening ICLK rise and five after the closing one, and the launch checked it before its SUM
  copy. At ss_hot the window therefore shut about 2 units after the run reached zero. The loop at
  533 MHz and ss_hot (preset +300 ps, T_fixed 182 ps above tCK) accepted the FB edge whose run was
  -309 ps, read count 0 where the window rule gives 11, and locked at count 0 and code 5 with coarse
  lock at 6 cycles (`PRESET=300 FREQ=533 signoff sim signoff/dll.toml loop --corner ss_hot`, a093802,
  schematic). The acquisition bench had shown the same at -114 ps. The launch now passes its SUM copy
  before the WIN check, so its core starts at a Q-like node as the freeze twin's does, and WIN is an
  AOI gate opened by the armed set NAND and closed by the twin's Q-like node. A first version opened
  through a three-high NAND and a narrow AOI pull-up, and left a gap at ff_cold and 800 MHz and at tt
  and 533 MHz, where the acquisition bench's FB (a period plus its 1/48 slip after the last) launched
  no edge. The arm is now combined ahead of the opening edge and the opening devices are wider, and
  every one of the 24 acquisitions launches at tt, ss_hot and ff_cold, with the count error between
  -0.61 and +1.02 units (`signoff sim signoff/dll.toml capture`, schematic, 2026-12-21).

## Loop bench

- **Initial error not 300 ps.** The loop bench predicted its preset count from an open loop built on
  16-unit lines and printed the error of the first replica edge as the initial error. At ss_hot it printed
  103 ps while the settled open-loop error was about 480 ps. Two causes: the open loop carried half of
  ICLK's entry load (each of the 32 units has an entry from ICLK), and the first replica edges after
  time 0 are start-up transients. The open loops now use whole 32-unit lines at counts 0 and 4, and the
  loop deck runs five pre-roll cycles at the preset codes, with the divider and logic in reset, before its
  40 cycles; the initial error is the last pre-roll edge (tt: 294 ps predicted, 301 ps measured).
- **Coarse lock counted from the MUX switch** (R19). With T_fixed above tCK the MUX switch comes more
  than a cycle before the forward run, so the figure could not meet 4 cycles at k = 2. It is now counted
  from the last CK rise before WIN rises, whose ICLK rise opens the window, and the old figure is printed
  beside it as `coarse_lock_mux_cycles`. At tt (count 0, k = 1) the two are 3 and 4.15 cycles
  (`make loop CORNER=tt`, 2026-12-20, schematic).
- **Loop deck close to its time limit** (R23). The profile of the tt run showed a deck bound by its step
  cap, not by its edges. 83 % of the 10,211 accepted steps sat at the 6 ps cap, and most shorter ones
  followed the four corners of the CK source in each cycle, after which ngspice restarts the step at a
  tenth. Each point took 3.8 Newton iterations, and device evaluation was 75 % of the CPU time. Device
  bypass moved edges by 2.3 ps and saved no iterations, so it was dropped. The deck now caps the step at
  tCK/200, eases the Newton tolerances (reltol 2e-3, abstol 1e-10, vntol 1e-5) and saves only what the
  script reads. No cycle's error or output delay moved by more than 0.11 ps. The blocks decks also step
  at tCK/200, which moved their figures by at most 0.5 ps (line_full). The factor of two under the
  bench's 25 minutes is not reached, because the 200 steps a cycle that jitter needs set most of the
  cost. The CPU times below were taken on a shared machine under a load of 8 to 18 and do not compare;
  the iteration count, which sets the device evaluations, fell by 11.5 %. At ff_cold the whole bench
  took 876 s of wall time on that machine (blocks stage 211 s, loop deck 514 s of CPU time, 37,588
  iterations; `make loop CORNER=ff_cold`, 2026-12-20, schematic), against the 750 s that a factor of two
  allows.

| Loop bench at tt, schematic (`make loop CORNER=tt`, 2026-12-20) | Before (3abadbb) | After |
|---|---|---|
| Time points (rejected) | 10,496 (285) | 9,802 (118) |
| Newton iterations | 39,391 | 34,862 |
| Transient CPU time, s | 470 | 486 |
| Lock, cycles | 33 | 33 |
| Static error, ps | -17.81 | -17.70 |
| Deterministic jitter, ps p-p | 0.15 | 0.17 |
| Analog power, mW | 9.289 | 9.290 |

We later measured what the cap buys by running the loop bench at tt with the cap of both loop decks at
tCK/200, tCK/140 and tCK/100 and the blocks decks unchanged (`signoff sim signoff/dll.toml loop --corner
tt --samples 0`, 4ebc042, 2026-12-21, schematic). A larger cap delays every replica and output edge,
already in the pre-roll where the codes are fixed, so the cap holds the absolute delay and not the jitter.
At tCK/140 the CK-to-replica errors rose by 0.7 to 1.4 ps and the CK-to-output delays by 0.5 to 1.2 ps,
while both jitter figures moved by 0.02 ps and no count, code or cycle figure changed. At tCK/100 the
errors rose by 1.9 to 3.8 ps. That held run cycles 20 to 26 just above the 25 ps lock tolerance, so lock
moved from 20 to 27 cycles, and the last TRACK tick went down a code instead of up. Neither cap keeps
every cycle within 0.3 ps, so the cap stays at tCK/200. The CPU time falls more slowly than the time
points, because each point at a larger cap takes more Newton iterations and more steps are rejected.

| Loop bench at tt, schematic (2026-12-21) | tCK/200 | tCK/140 | tCK/100 |
|---|---|---|---|
| Loop deck time points (rejected) | 9,620 (0) | 6,948 (36) | 5,562 (266) |
| Loop deck Newton iterations | 34,493 | 27,204 | 22,891 |
| Transient CPU time of loop and dither decks, s | 835 + 709 | 688 + 576 | 539 + 451 |
| Lock, cycles | 20 | 20 | 27 |
| Static error (loop, TRACK), ps | 8.84, -8.67 | 10.19, -7.47 | 5.35, -11.04 |
| Deterministic jitter (loop, TRACK), ps p-p | 27.27, 32.44 | 27.26, 32.42 | 10.02, 24.91 |
| TRACK codes | 4 | 4 | 3 |
| Largest move of a cycle's error (loop, TRACK), ps | reference | 1.43, 1.28 | 3.77, -18.26 |
| Largest move of a cycle's delay (loop, TRACK), ps | reference | 1.16, 0.99 | 3.14, -18.81 |

- **VREG drooped through the loop run** (R20). The loop preset VREG from the count-31 hold deck, whose
  VREG was still at its unloaded level (1.748 V at tt) because the follower only sources current. Once
  the loop held count 11 the follower was nearly off and 620 pF carried the lines, so VREG fell with a
  time constant of about 40 ns and the CK-to-replica error climbed by 1.8 ps a cycle, faster than the
  SAR follows. The blocks decks were measured at the same unloaded level, so their unit was 11 % fast.
  The blocks bench now runs a first pass of the open loops and the hold deck, meters the lines' current
  against count, and takes the level where the follower carries it from the regulator's DC curve
  (`benches/blocks_vreg.sp`). The blocks decks, the model fit and the loop start there (tt: 1.642 V at
  count 11 against 1.769 V unloaded; ss_hot: 1.629 V against 1.698 V). At tt the error then stays flat
  and the loop locks in 35 cycles (`make loop CORNER=tt`, 2026-12-20, schematic). The unit at tt moved
  from 98.0 to 109.6 ps, and the power at tt from 9.29 to 10.20 mW, because the earlier figure counted
  the charge the decoupling gave up as it drooped.
- **Stale first SAR step after the retiming (R24).** With the detector's decision retimed a cycle later,
  the read tick after an acquisition sees the decision of REF rise R_c + 2. At k = 2 that decision rests
  on the MUX edges, not on the first held edge, and a calibrated part takes its first SAR step on it. At
  tt the 40-cycle loop stepped the wrong way, ended its SAR at code 15 where the held line needs about
  25, and did not lock within the run: coarse lock 30 cycles, lock_cycles 999, final error -104.5 ps,
  against 4 and 20 cycles before (loop bench at tt on fe5461f, schematic, `--samples 0`). The model
  followed it (model_dev_ps 38.9). The noiseless TRACK run beside it is unaffected (static error
  -16.6 ps, jitter 35.8 ps p-p, 4 codes). The logic bench does not see it, because its first-SAR case
  starts uncalibrated, and an uncalibrated part takes its first step a tick after the read. ss_hot and
  ff_cold were not run on transistors. The XSPICE model from +300 ps (`model/run.tcl -preset 300` with
  the committed parameter files) shows the same:

  | Model lock, cycles (800 / 533 MHz) | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | Before the retiming (503170e) | 19 / 18 | 35 / 35 | 18 / 18 |
  | Retimed (dac499e) | 999 / 18 | 999 / 999 | 18 / 18 |
  | Retimed, calibrated part steps a tick after the read (scratch copy) | 27 / 26 | 999 / 999 | 26 / 26 |

  Fix: every part now takes its first SAR step a tick after the read (`doc/logic.md`). The 40-cycle loop
  at tt then locks in 35 cycles with coarse lock in 4 (loop bench at tt on a015eff, schematic), 15 cycles
  later than before the retiming, near the 36-cycle row. The model from +300 ps then misses the 40-cycle run at ss_hot, where the model already led
  the transistors by 16 cycles (35 against 19 in the CI run of 7531810), so the transistor loop rows
  judge it. A sequencer that closes the window a cycle earlier against LCLK would save the tick, but the
  request arrives a tick plus the logic's delay after LCLK and k = 2 needs the MUX edges, so no such
  sequence was found.

- **TRACK run walked instead of dithering** (R31). The TRACK deck started at the smallest count whose
  error at code 16 the fine bank could trim, and took the error at every count from the count-4 open
  loop. Both were wrong. The window reads a count near the need, not the smallest one, so at ss_hot (need
  2.79) and ff_cold (need 2.57) the deck started at count 2 while the 40-cycle deck settled at count 3.
  An odd count also enters the line on the falling edge, and the even counts 0 and 4 cannot show what
  that costs. The replica then came 30 ps earlier than predicted at tt (count 1, 347 ps predicted and
  317 ps measured, `doc/runs/loop_tt_plus300.txt`) and 95 to 99 ps earlier at ss_hot (counts 3 and 5,
  `doc/runs/loop_ss_hot_from_lock.txt` and `loop_ss_hot_plus300.txt`), which is how the tt deck came to
  start at code 22 where the loop settles at 25 and spent its four ticks walking. The blocks stage now
  runs a third open loop at count 5, odd counts take their error from it, and the deck starts at the
  count nearest the need. The count-5 loop puts odd counts 33.5 ps (tt), 103.2 ps (ss_hot) and 12.1 ps
  (ff_cold) earlier than the count-4 loop predicts (`count_parity_ps`, loop bench on b8a2682 at each
  corner, schematic). The same correction moved the
  40-cycle deck's preset at ss_hot from count 5 (198 ps measured for a 300 ps aim) to count 14 (318 ps),
  and it still locks in 19 cycles. The deck now runs 44 cycles, so its fifth move falls inside the run,
  and it reverses at least twice at every corner. At tt it dithers one count above the 40-cycle deck,
  because the need is 9.51 and the window reads 9.

| Loop bench, b8a2682, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| Need / TRACK start count, code | 9.51 / 10, 11 | 2.79 / 3, 22 | 2.58 / 3, 13 |
| 40-cycle deck final count, code | 9, 25 | 3, 21 | 3, 11 |
| Reversals (codes seen) | 3 (9 to 11) | 4 (21, 22) | 3 (11 to 13) |
| TRACK static error, jitter from the first reversal, ps | +1.0, 12.1 p-p | -5.7, 16.9 p-p | -3.2, 7.5 p-p |

- **DLLCLKT duty at even counts** (R28). The loop_duty row reads 45.83 % at tt, in the TRACK run at
  count 10, while the 40-cycle deck at count 9 gives 48.68 to 49.46 % (loop bench, b8a2682, tt,
  schematic). The cause is the lines' parity split (`duty_by_count` in `signoff/pending`), which this
  change leaves as it was.
- **Reversal counted at reset.** The first reversal count read the code history from time 0, where the
  logic's outputs are low until its reset pulse, so the step to the start code counted as a move. The tt
  run reported three reversals, the first false, and took its jitter from cycle 9 of a walk that had not
  turned (loop bench at tt, 537c4d8, schematic). The history now starts at the run's first CK edge.

## Simulation

- **Loop variable beside a node path.** In a control loop, `v(xdet$s.qn)` is read by ngspice as the
  variable `s.qn`, which does not exist, and every measure on it failed. The det bench copies each
  detector's nodes to plain vectors (`latch1`, `data1` and so on) before the loop.
- **Node names replaced by parameters.** In instance lines with many nodes, ngspice's numparam replaced a node
  called `vdd` by the value of the parameter `vdd`, without a message. The top cell's supply node is VPWR and
  no node shares a name with a parameter.
- **Deck run twice.** A deck with a `.control` block but no `quit` ran its transient a second time in batch mode.
  Every deck ends its control block with `quit`.
- **Loop deck too slow.** The whole-loop deck took about 40 minutes with the default sparse solver. With
  `.options klu` it takes about 7 minutes at tt (about 6 times faster).
- **Device bypass eases the ripple figure.** With `bypass=1` on every run (`[spice] options`), the det and
  line benches at tt took 27 and 14 % less CPU time and moved by 0.02 ps and 0.02 %, but the linebuf
  bench's `ripple_delay_pp_ps` at tt fell from 12.5 to 8.3 ps, because the few mV of ripple on VREG sit
  within the bypass tolerance and the line's devices were not re-evaluated on them. The line bench's duty
  at ss_hot moved by 0.12 %. Bypass is not used.
- **The fine bench's glitch figure moved with the split.** With the code-step banks and their four reference
  banks in a deck of their own, apart from the eight other static banks, `fine_glitch_ps` at ss_hot reads
  119 ps where the single deck read 16 (CI run of a464e44); tt and ff_cold stay at 0, and the static-code
  figures agree within 0.2 ps. The row fails at ss_hot either way. A likely cause is the time steps, which
  the other banks' edges set in the single deck and no longer do, but this was not run.
- **Coarser steps in the line bench.** A 20 ps step limit in place of 10 ps cut the line bench's CPU time
  by about 30 %, but moved the duty by +0.26 % at tt and +0.31 % at ss_hot, toward 50 %. The 10 ps limit
  is kept.
- **One measured run in the line bench.** A deck that took codes 0, 16 and 31 in one transient, with the
  code switched between them and two cycles of settling after each switch, cut the line bench's CPU time
  by 26 % at tt, 34 % at ss_hot and 26 % at ff_cold (scratch copy of the bench, 2026-12-21, schematic).
  At tt and ff_cold every duty agreed with the three separate runs within 0.008 % and VREG within
  0.35 mV. At ss_hot code 31 fell from 41.08 to 40.67 % and code 16 from 47.35 to 47.28 %, for two
  reasons:
  - The duty that the lines hand on (A0R to A0F) falls by 0.06 % between 11 and 37 ns at ss_hot, and a
    code-31 run of its own falls with it, from 41.08 % over the cycles the bench times to 40.83 % at
    38 ns. A code taken later in the run reads lower, however long it settles.
  - After a step that leaves plates open, the new code's duty creeps for many cycles. After the step
    from 0 to 16 it was 0.07 % low two cycles on and 0.006 % low seven cycles on. The likely cause is
    the stage 1 plates, which are not reset at ss_hot (fine bank, below).

  With code 31 first it is kept, but the steps down to 16 and 0 then left those codes 0.14 % high and
  0.11 % low after seven cycles. The one-run deck was taken in with codes 0, 16 and 31 in that order:
  its ss_hot figures are lower, never closer to the row, and at tt, where the 20 mismatch samples run,
  it agrees with the separate runs. The bench's duty_settle_pct at ss_hot rose from 0.09 to 0.57 % and
  shows the creep.
- **Mismatch samples lost in the one-run line deck.** In the first CI run of the one-run deck (dd58e1a)
  three of the 20 samples at tt printed no duty: their measured run's first DLLCLKT rise came a whole
  cycle after the current run's (4.32 against 3.12 ns), so code 0's fifth timed rise fell after the
  switch to code 16 and the segment check stopped the figures. Code 0's segment now ends 9.25 cycles
  after the current run's first rise, one cycle later, and sample 11 then gave 44.7668 % against
  44.7658 % in the three-run deck (ngspice on that sample's CI folder, 2026-12-21, schematic).
- **Eased Newton tolerances in the line bench.** The loop deck's reltol 2e-3, abstol 1e-10 and vntol
  1e-5 in the line deck cost more, not less: 431 CPU-seconds at tt against 397 (`signoff sim
  signoff/dll.toml line --corner tt`, 4ebc042, 2026-12-21). Not taken.
- **A coarser step in the lines' current run.** A 25 ps step limit in the short run that meters the
  lines' current moved the line bench's VREG preset by 20 uV and no duty by more than 0.0002 % at tt,
  and saved 5 % of its CPU time. In the linebuf bench the same limit moved the preset by 150 uV and
  `ripple_delay_pp_ps` from 12.62 to 12.38 ps at tt, with no saving. Neither bench takes it.

## Control logic

- **Icarus warning stopped every loop bench.** A constant part-select inside `always_comb`
  (`code_above[4:0]`) made Icarus print "sorry: constant selects ... not fully supported" on stderr, and
  the loop bench's Tcl `exec` of iverilog takes any stderr output as a failure, so the loop stopped after
  its blocks stage at every corner (found on commit e3e3424, 2026-12-21). The slices are now continuous
  assignments outside the block, and iverilog builds the three start modes silently.
- **Two asynchronous controls on one flop.** The first standby flop had an asynchronous reset and an
  asynchronous set from STBY, and Yosys (read_slang) stopped with "multiple asynchronous loads unsupported".
  The `awake` flop is now cleared by STBY or reset alone, and a `booted` flop keeps a reset from reading as a
  standby.
- **A unit of 3 codes calibrated.** The SAR takes four decisions on a 5-bit code, so it ends on odd codes only
  and `unit_lsb` is even. A true unit of 3 codes read as 4, inside the 4 to 28 window, and the part locked.
  The case now uses a unit of 2 codes, which always reads below 4, and the benches allow `unit_lsb` within 2
  codes of t_u/t_lsb.
- **Scripted EARLY against CALIBRATE.** The re-acquisition test drove EARLY as a fixed alternating pattern,
  which gives two SAR results a few codes apart and CAL_FAIL once CALIBRATE came in. Its start-up now follows a
  ramp detector of ten codes a unit until the first LOCK.
- **No calibration from count 0 with FB late** (logic bench, one sweep offset at five of six corner and
  frequency pairs, and `calibrate_at_count_0_ratio_13`). The window gives count 0 to residuals down to
  -0.5 forward unit, so the first SAR can end below 16 at count 0, and CALIBRATE could only step up. At
  count 1 the lock code was then below the bank and the second SAR ended on code 1. When that step fails,
  CALIBRATE now searches the next k at code 16 in steps of 4 counts, calibrates there and returns to
  count 0 and the first code. These cases lock at tick 38 to 44 instead of 20.
- **First SAR on a rail at the window's count** (`sweep_tt_533`, `drift_top_rail` at tt). With t_u_bwd
  5.9 ps longer than t_u_fwd, count 16 held FB 139 ps late and the first SAR ended on code 1, which
  CALIBRATE took as out of range. It now moves the count once toward the room, runs the SAR again,
  calibrates there and returns to the window's count when the code there is 0 to 31.
- **First SAR step a tick later in a re-acquisition too.** Moving the first decision one tick after the
  read for every acquisition cost the 40-cycle preset run a tick. The model from a 300 ps preset at
  ss_hot and 800 MHz then did not lock within its 40 cycles (cycle 35 before, `make model
  CORNER=ss PRESET=300`, 2026-12-21). The later step is kept for the first SAR before a calibration,
  where a wrong step would spoil `unit_lsb`, and a calibrated part steps on the read tick as before.
- **Temperature walk miss misread.** The miss in `temperature_walk_ff_cold_800` was put down to LOCK
  rising while the code walked back. LOCK is in fact held through the walk, and the error on the tick
  the drift stops is t_lsb + 0.2 ps because TRACK lags a ramp of 0.81 ps a tick by up to one LSB plus
  the drift. The case stays listed, and no change in the logic was made for it.

## Receivers

- **RX_R slower on the replica edge (R21).** With RX_R fed from the replica cell instead of a copy of the
  CK source, RX_R is 5.0, 10.0 and 15.8 ps slower than RX_T and RX_B at ff_cold, tt and ss_hot (rx bench).
  The load match of R2 holds, but the replica pair rises in 65, 96 and 149 ps (differential 20 to 80 %)
  where the CK model of the bench rises in 61 ps, and the receiver delay follows the input slope. It is not fixed here. The replica's
  output-stage edge or the CK edge assumed by the benches has to be matched first.

## Fine bank

- **LSB on one node (R22).** Bit 0 had a plate on stage1 only, so it moved the rising and falling edges
  unequally. The kit's smallest MIM plate is 1 um wide, so half a plate is not drawable. Every bit now has
  the same plates on both nodes (bit 0 one plate each), the stage drivers are twice as wide and the plate
  is 1.13 um to hold the range.
- **Code update inside an edge (fine bench, ss_hot).** The code was taken early in the stage1 fall, so the
  plates switched while the falling edge was still on its way and, at ss_hot, during the next stage1 rise.
  Each bank now has its own latches: stage1's follow the code only while stage1 is low and IN is low, and
  stage2's copy them only while stage2 is high, which is after the output fall.
- **Floating plates leak at 110 C.** An open plate drifts toward its switch rail, so switching it on kicked
  the node and moved the next rising edge 55 ps early at ss_hot. A short pulse at the start of each rest
  now resets the open plates. A reset held for the whole rest overlapped the next edge and made the step
  from code 15 to 16 weigh 3.4 LSB at ff_cold in a scratch run, so the pulse lasts about three gates.
- **Early edge after a one-LSB step at ss_hot, still open.** With the per-node latches and the reset
  pulse, the fine bench is clean at tt and ff_cold (fine_glitch_free = 1). At ss_hot a rising edge after
  the step from code 15 to 16 came 62 ps before both codes' edges (fine_glitch_ps = 52). Stage2 no longer
  reaches VDD there, so the stage 2 latches opened and reset their plates on the way up. Raising the
  xsense2 threshold (PMOS 3.36 to 6 um, NMOS 0.64 to 0.42 um) cut fine_glitch_ps to 16, which supports
  that cause but does not remove it. The row is listed in `signoff/pending`.
- **Unfinished swing at ss_hot, still open.** Neither banked node finishes its swing within the half
  period at ss_hot, so each edge starts where the one before left its node. At code 31 stage1 swings
  between 0.04 and 1.62 V and stage2 only between 0.38 and 1.47 V. A static bank at code 31 takes five
  cycles to settle (762.8, 688.1, 667.6, 661.0 and 658.8 ps against 657.7 ps), and the first rising edge
  after a step from 0 to 31 comes 122 ps after the settled edge. These figures are from a scratch deck
  with RX_T and a clock buffer driving the bank into a split, 800 MHz, ss_hot. In the same deck code 16
  settles at 494.6 ps and code 31 at 658.6 ps, so the upper half of the codes spans only 164 ps of the
  407.8 ps range. The same swing is the likely cause of the early edge above.
- **Four banked nodes, not taken in.** We tried a quarter of the plates on each of four banked nodes
  (bit 0 on the first two), with one latch rank per node. Every node then reached its rail within the
  half period, and the first edge after steps of 1, 8 and 17 codes stayed within 0.5 ps of its settled
  edge at tt and 0.2 ps at ff_cold. Three things kept it out:
  - The settled range at ss_hot is no longer compressed by the unfinished swing, so the ratio of the
    ss_hot range to the ff_cold range rose from 2.15 to 2.76. With 1 um plates the bank spanned only
    150.7 ps at ff_cold (1.98 units), and 1.06 um plates gave 170.8 ps at ff_cold but 471 ps at ss_hot.
  - At ss_hot a node rests for only about 300 ps between the falling edge at code 31 and the next
    rising edge. With each rank copying the one before, the stage 3 and stage 4 switches turned over
    during their nodes' edges and the first edge after a step from 31 to 14 came 134 ps late. With every
    rank copying the stage 1 rank and opening near mid-rail the error fell to 8.8 ps, with 10.3 ps early
    after a step from 16 to 8.
  - The fine bench then failed fine_glitch_free at tt (fine_glitch_ps 15, and 50 once the ranks also
    closed on the node ahead) and at ss_hot (285 and 241). The bank current at code 16 also rose
    from 358 uA to 529 and 557 uA at tt.
- **Stage 1 plate reset idle at ss_hot, still open.** The stage 1 reset pulse peaks at only 0.25 V on
  reset1 at ss_hot (scratch deck above), so the open stage1 plates are never reset there, while the
  stage 2 pulse reaches 1.77 V. With the series PMOS of the reset1 gate widened from 0.84 to 1.68 um,
  fine_glitch_ps at ss_hot rose from 16 to 161 (fine bench), so the gate is unchanged. The reset1
  waveform of that run was not looked at.
- **Settling figure of the two-node bank.** A version of the fine bench with a second bank stepped from
  0 to 31 and back printed fine_settle_ps, the worst error of the first rising and falling edges half a
  period after either step against the static bank. With the two-node bank it was 39 ps at tt (ngspice
  copy of that deck, 2026-12-21) and 178 ps at ss_hot, against a goal of 10 ps. The same ss_hot copy
  gave fine_glitch_ps 306 against 16 in the signoff run of the deck without the step instance, which is
  not explained, so that bench version was not taken in. ff_cold was not run.
- **Four banked nodes with restore pairs, not taken in.** A second four-node bank was tried on
  2026-12-21, built to avoid the three failures of the first one:
  - Each node carried a quarter of the plates (bit 0 on stage1 and stage2), and a restore pair ahead of
    every banked driver gave it a sharp input. The 1.05 um plates and 1.2/3.1 um drivers were sized for
    the ff_cold range (a scratch copy with 1.13 um plates spanned 244 ps at ff_cold and 638 at ss_hot).
  - Every latch followed C directly. A node weighs ceil(code/2) or floor(code/2) plates, both monotonic,
    so a code that some nodes had taken and others not yet still gave an edge between the two codes.
  - Each window opened once its node had passed the next gate threshold and closed on the node ahead
    (IN, stage1, the high-threshold sense of stage2, stage3). Open plates were held at the switch rail
    for the whole window, which replaced the reset pulse.

  At tt the fine bench was clean: fine_glitch_free = 1, fine_settle_ps 0.69, fine_range_ps 349,
  fine_idd_ua 440.6 (`signoff sim signoff/dll.toml fine --corner tt`). At ss_hot a copy of the same
  deck run with ngspice gave fine_glitch_ps 145 and fine_settle_ps 130 after the step from 31 to 0,
  with fine_range_ps 550 and fine_c31_ps 1244. The windows of stage2 and stage4 (high rests) barely
  opened at code 31 there, because the bank delay is longer than the period and a node rests for only
  the half period less its own swing and the swing of the node ahead. In scratch runs take2 peaked at
  0.25 to 1.0 V, so the stage 2 latches never took the new code. ff_cold was not finished. The fixed
  delay also rose from 270 to 694 ps at ss_hot (fine_c0_ps), which the loop has not been run with.
  Three faults were met on the way:
  - Closing the stage 2 window through a NAND on restore1a left it open into the stage2 fall, because
    restore1a (0.42 um NMOS on about 10 fF) falls in about 180 ps. fine_glitch_ps was 43 at tt until the
    window closed on stage1 itself.
  - A weak static keeper (l = 1 um) held a partly written latch near mid-rail for several cycles at
    ss_hot, which made the first edges after a step from 31 to 0 up to 52 ps late. Clocked keepers
    resolve it within the window.
  - fine_dnl_lsb was 1.15 at tt and 1.20 at ss_hot. The steps 7 to 8 and 15 to 16, which swap whole
    plate groups on stage1 and stage2, weighed 1.5 and 2.2 LSB at tt. The cause was not found.
- **Bank current.** Doubling the plates and drivers raised the fine bench's supply current at code 16 and
  800 MHz from 207 to 381 uA at ss_hot (358 uA at tt, 330 uA at ff_cold).

## Line, line-and-buffer and standby benches

- **VREG start-up step.** A VREG preset to its settled level did not start settled. At time 0 the lines
  are still idle while the follower already carries its loaded current, so VREG rose by about 7 mV (tt,
  count 16) before decaying back. A preset found by a secant on the VREG drift over three short runs
  answered it first. The preset switch of each bench now stays closed until both lines are full.
- **Aitken fit with the larger plate.** The first preset search fitted one exponential to three cycle
  averages. With 620 pF the decay over 5 ns is almost a straight line and the fit put VREG 150 mV low at
  ss_hot. The secant on the drift replaced it.
- **Slow preset search.** The secant took three runs of 10.3 ns in every line and lineunit deck and four
  in the linebuf deck, about a third of the line bench's time, and the line bench also runs 20 mismatch
  samples in CI. It had been taken for ineffective, on the grounds that `alterparam` and `reset` leave
  `.ic v(vreg)={vreg0}` at its first value. That does not hold in ngspice 45: a two-node deck takes every
  new value, and the line bench's three passes at tt averaged 1.604, 1.608 and 1.614 V over their first
  cycles. The search did fail where VREG starts above its level, because the follower then stops sourcing
  and only the load discharges 620 pF. At ss_hot and count 31 its last pass was still falling by 2 mV in
  5 ns at 1.498 V (linebuf), and the lineunit hold run sat at 1.496 V, where the regulator's level for the
  lines' current is 1.473 V. Each bench now meters the lines' current through a 0 V source over two cycles
  of one short run, loads an idle second vreg instance with the lines' own V/I and takes its operating
  point as the preset. The load is a resistor rather than a current source, because the lines draw C V f.
  A switch holds VREG at that level until both lines are full, and every run prints VREG at its start. At
  tt the duty, ripple and unit figures are unchanged within 0.6 ps and 0.01 %, VREG moves by less than
  0.2 mV over the measured cycles, and the benches run in about 0.7 of their former time. At ss_hot the held
  line at count 31 now loses the edge in the lineunit bench as well as in the linebuf bench (full count at
  ss_hot, below).
- **Unsettled first cycles.** At ss_hot and code 31 the duty still moved from 47.7 % to 50.8 % over the
  first four cycles taken. Duty is now taken from 3.5 periods after the first DLLCLKT edge, and
  duty_settle_pct prints the change between the first and last cycle. At ss_hot and code 31 the first
  DLLCLKT rise comes a cycle later than at the other codes, and the fifth rise taken fell outside the
  15.5 ns run, so the run is now one cycle longer (16.75 ns).
- **Undecided latches in the standby operating point.** The operating point left the capture's count
  latches near mid-rail, with 200 uA of crossover current. The held count and the launch latches are now
  initial conditions, and the current is taken after 20 ns of transient.
- **Full count at ss_hot** (supply_ripple, open). The linebuf bench gives no DLLCLKT edge at ss_hot. There
  the held line at count 31 loses the 800 MHz clock when VREG is below about 1.48 V: with the rail held
  at 1.47 V the edge dies before A1, and at 1.49 V it passes (an ideal-rail run made only to find the
  threshold, not a bench). The regulator settles at 1.486 V under that load, about 1.8 mA. A third
  follower device would give 1.53 V there for 2 dB less rejection (25 dB, AC analysis of the cell at
  1.8 mA), or the line must keep its pulse at a lower rail. Neither is in yet.
- **Duty under mismatch** (duty_mismatch, open). Twenty samples at tt give 47.85 % mean and 1.22 % sigma
  at the worst code, so mean - 3 sigma is 44.2 %. Per stage at code 16 the sigma is 0.83 % from the two
  lines (A0R to A0F rise spacing), 0.44 % from FINE, 0.40 % from SUM, 0.20 % from the split and 0.18 % from
  the receivers and clock buffers. The mean loses 1.0 % in the lines and 1.0 % (code 16) to 1.4 %
  (code 31) in FINE. The loss in the lines is not traced yet. Their loads differ, because only the rise
  line carries the capture's input gates and ICLK also drives the SUM multiplexer. Neither block is
  changed here.
- **Forward unit timed on a stray pulse.** HOLD rising at 0.1 ns in the forward run sends a pulse
  down the line ahead of the launch at 3 ns, and it reaches the far units after the launch (A19 at
  3.3 ns, A31 at 5.3 ns at ss_hot). Timing A31 against A1 in one step caught that pulse, which gave
  the 3.1 ps forward unit at tt and 38.4 ps at ss_hot once VREG was raised. The launched edge is now
  followed in hops of six units, as in the hold run.


## Bench integration

- **Decks killed for memory.** With every vector stored, each blocks or model-fit deck grew past 1.5 GB,
  and a blocks stage of eight decks beside other benches filled the machine's 23 GB: ngspice exited with
  137 in the middle of loop and blocks runs. The blocks, model-fit, detector and line decks now save
  only the vectors they read (about 0.3 to 0.4 GB each).
- **Hold deck without an operating point.** The hold deck's detector had its FB input left open. With
  the gated entry clocks the operating point no longer converged ("timestep too small"). The input is
  tied low, as the dummy detector's is.
- **Model fit on removed procedures.** The fit decks were built from Tcl procedures of the blocks bench
  that the plain deck files replaced, so the blocks bench stopped at its first line. The fit decks are
  deck files of their own now (`benches/fit_*.sp`).
- **Blocks bench past its limit.** On a loaded machine the blocks bench with the model fit and the runs
  from reset took over 10 minutes at tt. Its limit is 20 minutes and the loop's 40.
- **One ngspice slot under signoff.** The shared slots were counted with `nproc`, which follows the
  OMP_NUM_THREADS=1 that signoff sets for its tools, so every bench run through signoff got one slot and
  the decks of the det, fine and standby benches waited on each other. The count is now taken with those
  variables unset, and a test holds it to the count without them.
- **Lighter first-pass decks that moved VREG.** A first-pass hold deck cut like the open loops moved the
  backward unit by 0.74 % at ss_hot, a first pass at tck/50 moved VREG by 0.84 mV there, and a first-pass
  unit taken from the count-4 line was 5 % off. The first pass keeps the whole hold deck at tck/100 and
  open loops of 5.2 cycles, which move VREG by at most 0.3 mV.
- **Standby operating point by transient.** To skip the standby bench's slow gmin stepping, `optran 0 0
  0 100p 10n 0` found a state with VREG at 0.17 V and 716 uA, far from the 80.6 uA of the operating point
  at tt. The bench keeps its operating point.
- **Standby operating point with a shunt on every node.** `rshunt=1e12` halved the standby bench's
  gmin stepping (97 s of analysis against 184 s at tt), but the operating point it found held other latch
  states: the divider drew 5.2 uA where it draws 0.01 uA, the acquisition blocks 0.06 uA where they draw
  6.1 uA, and the total fell from 80.6 to 65.3 uA. Not taken.

## Power

- **Power bench away from the operating point.** The power bench held count 12 and fine code 16 with VREG
  preset at 1.6 V, where the tt loop settles at count 9 to 11, code 27 and 1.642 V. It now holds count 10
  and code 27 with VREG preset at 1.642 V, and VREG moves by 0.5 mV over the window.
- **Narrower receiver tails saved little.** Both tails at 0.7 of their width, with the load resistors
  lengthened to match, cut the receiver current by only 12 of 238 µA at tt. The current is set by the
  whole self-biased stack (power-down switch, tails and input pairs on the common-mode node), and the rail
  stages, driven by the slow amplifier edge, drew nearly half of the total. The pairs, tails and switch
  were scaled together, and the rail stages with them (153 µA at tt, rx bench).
- **Clock buffer at taper 6.** A first stage of 2.5/1 um in the halved clock buffer saved only 15 µW for
  the three buffers and made ICLK 26 ps later at tt, most likely because the slower edge into the last
  stage adds crowbar current there. Taper 4 is kept.
- **Replica pre-driver with a 1.5-unit first stage.** The first try at a replica pad section at one
  sixteenth halved every pre-driver stage exactly, so the first stage became one device of 1.89/0.63 um.
  OUTP then led OUTN by 10.8 ps at ss_hot, against -0.9 and +0.2 ps at tt and ff_cold (replica bench,
  25 ps steps, scratch copy). The 0.63 um n device does not track the kit's minimum unit across corners,
  as with the narrow devices under Output path. Fix: whole units (2, 4 and 6 of the 1.26/0.42 um unit).
- **Replica pre-driver in units 2, 4 and 6 without a gate load.** The second stage then worked at fanout
  1.5 in place of 2, the true side ran ahead, and OUTP led OUTN by 5 to 9 ps. Narrowing the complement's
  xppren2 from 1.8 units to between 1.0 and 1.4 units centred the skew at tt, but it does not track: with
  RX_R against RX_T as the measure (rx bench, scratch copies), ff_cold stayed at 0.79 to 1.01 ps against
  0.53 before, while tt and ss_hot improved. Fix: a two-unit gate load on the second stage's output,
  so every stage keeps its old fanout, and xppren2 kept at 1.8 units.
- **Replica OUTP divider at exact halves.** With the plates halved and the fixed 4.2 fF receiver input
  taken off, RX_R fell behind RX_T by 2.76 ps at tt and 0.63 ps at ff_cold, against 2.56 and 0.53 before
  (rx bench, scratch copies). The OUTP swing came out 0.4 % low. Fix: the shunt plate 24 fF lower (ratio
  0.29, about 4 % more swing), which gives 1.90, 3.69 and 0.30 ps at tt, ss_hot and ff_cold. Doubling the
  OUTP resistors, to keep the divider's time constant at half the plate, saved about 7 µW but cut the
  swing by a further 0.8 % and cost RX_R about 0.1 ps at tt, so they stay at 100 and 62.5 kohm.
- **FBB buffer at a quarter.** An output stage of 4/1.5 um made FBB 20 ps earlier at tt, but the slower
  FBB edge (43 ps, 20 to 80 %) slowed the launch's pass-gate copy and SUM copy by 32 ps. The launch's
  pass gates load FBB more than the 20 fF of the flop alone. The launch therefore came 12 ps later, about
  0.1 unit of the count read. Fix: a third (5.33/2 um), where
  the two cancel within 3 ps at tt, ss_hot and ff_cold, for 150 µW in place of 224 µW. These are scratch
  copies of the rx bench with the launch as the FBB load.

## Combiner (SUM)

- **Set and reset a gate apart (R22), open.** The set edge passes the pulse NAND and the pull-up, the
  reset edge the same NAND, an inverter and the pull-down. Both line ends rise on their trigger, so the
  reset side needs one inversion more whatever the topology. A SUM with the inversion in front of the
  reset pulse gate, a NOR, so that each output edge is one gate from its own pulse, was built and not
  taken in (below). The cell is unchanged.
- **Bench edges faster than the line's.** A first sizing of that SUM met 0.04, 0.12 and 0.13 % at tt,
  ss_hot and ff_cold on the sum bench, but in the line bench it took 0.34 % off the duty at tt and FINE
  lost 0.3 % more. The bench drives A0 from a plain 2/5 um inverter, and the reset inverter's low trip
  point then fired early on the slower edges of a real line end. Driving A0 from a copy of a unit's
  backward stage (20 to 80 % of the line swing in 166 ps at tt) and a 1 um pull-down gave 47.5 % at tt in
  the line bench (codes 0, 16 and 31 give 48.5, 47.9 and 47.5 %), against 45.7 % with the present SUM
  (`signoff sim signoff/dll.toml line --corner tt --samples 0` on that version, schematic, 2026-12-21).
- **Duty high at ss_hot with that SUM.** The same bench at ss_hot gave 56.6 % at code 31 (50.7 and
  51.3 % at codes 0 and 16), against 46.5 % with the present SUM, so the duty row would fail there. SUM
  added 1.4 % over the lines at code 16, about what its 10 ps reset lag on the sum bench gives. The
  5.4 % from code 16 to 31 arises after FINE, whose slow settling at ss_hot is open. On the sum bench
  with line-like edges the reset lagged the set by 1.1, 10.0 and -4.0 ps at tt, ss_hot and ff_cold
  (0.07, 0.78 and 0.32 % of duty), because the extra reset stage slows more at ss_hot. A wider trigger
  inverter flattened the spread (10 ps from ss_hot to ff_cold at 1.68 um) but moved tt off by as much.
  ff_cold was not run in the line bench.
- **Duty under mismatch, still open.** We ran the line bench's deck at code 16 and tt with the kit's
  mismatch on in one group of blocks at a time. The other blocks' devices got `mult=1e12`, which in this
  kit only scales the mismatch term (a scratch copy of the deck, not a bench). Each run times two output
  cycles. The lines give nearly all of the spread.

  | Mismatch on | Samples | 3 sigma of DLLCLKT duty, % |
  |---|---|---|
  | every block | 8 | 6.85 |
  | both lines (units, line16, VREG, launch) | 6 | 6.33 |
  | receivers and clock buffers (RX_T, RX_B, clkbuf, DET) | 5 | 1.39 |
  | FINE | 4 | 0.97 |
  | split, outbuf and replica | 3 | 0.64 |
  | SUM | 3 | 0.56 |
  | data pairs of every unit only (fwd and bwd pd, nd) | 3 | 2.54 |

  The root sum of the block rows is 6.6 %, close to the run with every block on. With every block on, the
  step across the lines spreads by 5.5 % (3 sigma) and every other step by under 1 %. The runs with every
  block, lines, receivers, FINE and output on used the SUM sized before the bench change (pull-down 2.5 um),
  and the SUM runs the final one. Three to eight samples give each figure to about +-30 %. For the same
  three seeds the lines give 3.4 % and their data pairs alone 2.5 %, so the data pairs (n side 1 um in two
  fingers at L = 0.15 um) carry about 55 % of the lines' variance and the entries, enables and VREG the rest.

## Crossings

- **Hold deck window at slow_cold.** At ss with -40 °C the blocks bench stops in its first pass with
  `bwd_8` out of interval. The hold deck runs 7.2 periods, and at the slow_cold unit (172 ps in the
  capture bench) the count-31 edge reaches A8 about 0.6 ns after the deck ends. The deck's length must
  follow the slowest unit, not the period. It is not changed here, so the line's own behaviour at count 31
  on the unloaded rail (1.594 V) is not known at slow_cold.
- **Full count at slow_cold** (open). lineunit and linebuf start VREG at 1.431 V, the level the lines'
  current gives at slow_cold, and the held line at count 31 loses the 800 MHz clock there, as it does at
  ss_hot below 1.48 V (full count at ss_hot, above).
- **Acquisition near a whole period at fast_hot_low** (open). At ff, 110 °C and 1.71 V the blocks give a
  fixed delay of 1286 ps, so the line must hold 12.96 units (1214 ps) at 800 MHz, 36 ps short of one
  period. The model's acquisition loaded count 1, CALIBRATE stepped to count 2 and ran the code down to 1,
  and `cal_fail` was asserted, so lock_reset_800 prints 999. The read appears to wrap by one period. The
  acquisition needs margin against a run that lies within a few tens of ps of a period, or CALIBRATE must
  be able to recover a wrapped count. Neither is in yet.
- **Fine-bank glitch at slow_cold** (open). `fine_glitch_ps` is 12 against 10, the unsettled banked
  nodes of `fine_settling` again.
- **Count-4 open loop one period long at tt_cap_low** (open). The blocks bench gives `path4_delay_ps`
  3045 at tt with both passives low, one period more than the count-0 delay plus four units, so
  `needed_count` reads 0.83 in place of about 10.5. The CK-to-replica errors of the two decks differ by the
  expected four units, so the pairing of replica edges with the CK edges that made them slipped by one
  period in the count-4 deck. The rows of the bench are not affected, and the loop's preset is.

## Count handoff (branch handoff, not merged)

- **One edge with the new fine code and the old count at a handoff** (handoff bench, schematic).
  The logic moves the count and the code on the same LCLK tick. FINE takes the code on its next output
  fall, while the count passes the flop, the LD buffers, the jam and the T drivers and reaches both lines
  at once, 354 to 615 ps after LD. The first edge after the code change therefore leaves with the new
  code and the old count, as the model found, and the lines then change count wherever T12 lands in the
  ICLK cycle. Figures from `signoff sim signoff/dll.toml handoff --corner C` (2026-12-21, count 11 to
  12, code 31 to 20):

  | Corner | Code, count after ICLK rise (ps) | Edges against the start (ps) | Worst step (ps) | Missing | Worst duty (%) | Settled shift (ps) |
  |---|---|---|---|---|---|---|
  | tt | 667, 1199 | -108, +46 | 154 | 0 | 43.8 | +3.5 |
  | ss_hot | -311, 388 | -114, one edge lost, +84 | 1507 | 1 | 22.4 | +77 |
  | ff_cold | 491, 914 | -68, +9 | 78 | 0 | 46.6 | +11.3 |

  At ss_hot the code moved before the ICLK rise that the count followed. Count registers
  (`cells/linereg.sp`, branch `handoff`, not merged, `doc/attempts/handoff_1.md`) gave each line its own count, taken in that line's quiet clock phase, and
  held the code back until the A0R rise of the last old-count edge, found with two edge pointers. The
  entries below are the failures met while building them.
- **Count register windows late** (handoff bench, tt, schematic). The first count registers opened
  their pass gates from ICLK through two buffers and a NOR, with 18 fF straps and 0.42 um pass gates.
  The window came about 500 ps after the ICLK fall, LINE_R's count moved during the next ICLK high
  phase, and one DLLCLKT edge was lost. Each pass-gate side now comes from one NOR or NAND on ICLK or
  ICLKB, and the pass gates are 0.84 and 1.26 um wide. The same run showed a write-pointer flop
  switching on a clock fall, because its buffered clock had slow edges, and that buffer is now larger.
- **A late LD at ss_hot** (handoff bench, ss_hot, schematic). LD reached the first sampling flop
  170 ps before an ICLK rise, and the flop's output came 625 ps after the rise. LINE_R's window then
  opened late, its count moved 60 ps after the next ICLK rise, and three edges were lost over the two
  handoffs. A synchronizing flop now sits ahead of the three sampling flops, which costs one cycle.
- **Handoff marked one edge late in the bench** (handoff bench, tt, schematic). ICLKB is high at time 0,
  so the write pointer's first TSPC flop starts in evaluation, and it counted once at time 0 although
  its output was set to zero. Every handoff was then marked one edge late, and the first new-count
  edge left with the old code (+128 ps up and -167 ps down at tt). The branch's bench and loop deck set
  that flop's dynamic nodes as well. In operation the acquisition clears both pointers.
- **Down handoff not clean yet** (handoff bench, schematic, open). With the count registers the up
  handoff at tt leaves one step of +17.4 ps, which is its settled shift, but the down handoff's first
  new-count edge comes out -61 ps and the next +69 ps. That edge got about half of the code step, as
  if only one of FINE's two banked nodes took the new code. The code reached FINE 1.71 ns after LINE_R's
  load in the down handoff against 1.09 ns in the up one, about the time of that edge's own A0R rise,
  where the take should follow the A0R rise before it. The cause is not found. At ss_hot the down
  handoff lost one edge (a step of 1186 ps) and the up handoff's first edge after it moved +207 ps, with
  the window ending one edge later, because the synchronizing flop adds a cycle and the bench's window
  of seven cycles after T12 no longer reaches the settled edges there. Figures from `signoff sim
  signoff/dll.toml handoff --corner tt` and `--corner ss_hot` on 8de3d71 (schematic).
- **Settled shift of a handoff** (handoff bench, tt, schematic). With the code stepped by the corner's
  unit over LSB (11 at tt, from the blocks bench), the delay settles +16.0 ps later after the up
  handoff and +8.6 ps later after the down one, against an ideal of about 0. Both are positive, so the
  eleven codes below 31 move the delay by less than a unit and the eleven above 0 by more. The bank's
  step near its rails differs from the mean LSB behind unit_lsb. At 533 MHz and ss_hot (code step 9,
  `doc/runs/handoff_ss_hot_533.txt`, b3b2729) the up handoff leaves one clean step of +91.1 ps and
  settles +85.8 ps late, and the down one settles -40.8 ps early. Against a unit of about 137 ps the
  nine codes below 31 then give about 5.7 ps a code and the nine above 0 about 10.7, where the static
  LSB is 13.4 ps, so the bank's compressed top (`fine_settling`) is the main part of the earlier +77 ps.
  A code step taken from the bank's own step near each rail, or a settled bank, would remove it.
  Neither was built.
