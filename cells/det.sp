.subckt det REF FB ICLK EARLY VDD VSS

* INPUT STAGES
* Both pins get the same two inverters, so pin loads and internal delays match.
xmpri1 rn REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum pin load
xmnri1 rn REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pin load
xmpfi1 fn FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xmpri1
xmnfi1 fn FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xmnri1
xmpri2 rp rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sense-amplifier inputs
xmnri2 rp rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense-amplifier inputs
xmpfi2 fp fn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xmpri2
xmnfi2 fp fn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xmnri2

* SENSE AMPLIFIER
* The tail conducts while either input is high and precharge runs only while both are
* low, so the first input to rise takes the decision. The two halves are mirror images,
* which keeps the aperture offset near zero at every corner.
xmtf tail fp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum, power budget
xmtr tail rp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum, power budget
xmif xf fp tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 $ minimum, power budget
xmir xr rp tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 $ minimum, power budget
xmnlf opf opr xf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum, power budget
xmnlr opr opf xr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum, power budget
xmplf opf opr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the high side
xmplr opr opf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the high side

* PRECHARGE
* The series pairs are stacked in opposite order on the two sides to keep the loads
* on rp and fp equal. xf and xr recharge through xmnlf and xmnlr, to the same level on
* both sides, so no decision memory is left for the next cycle.
xmpaf pof rp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ twice minimum, precharge must finish inside 300 ps at ss
xmpbf opf fp pof VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ twice minimum, precharge must finish inside 300 ps at ss
xmpar por fp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ twice minimum, precharge must finish inside 300 ps at ss
xmpbr opr rp por VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ twice minimum, precharge must finish inside 300 ps at ss

* SET-RESET LATCH
* The sense-amplifier outputs see only inverters, whose load does not depend on the
* last decision. A NAND latch hung directly on opf/opr gave 2.5 ps of hysteresis.
xmpsf sf opf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnsf sf opf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmpsr sr opr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnsr sr opr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* q is high when FB rose first
xmpq1 pq sr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ series pair, twice minimum
xmpq2 q qb pq VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ series pair, twice minimum
xmnq1 q sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnq2 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmpb1 pb sf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ series pair, twice minimum
xmpb2 qb q pb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ series pair, twice minimum
xmnb1 qb sf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* LATCH BUFFERS
* Both latch halves see one minimum inverter, so they carry the same capacitance and never fight.
* qn feeds the retiming stage and qbn drives a copy of its input.
xmpqi qn q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnqi qn q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmpbi qbn qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xmpqi
xmnbi qbn qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xmnqi
xmpbo late qbn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xmpd in det_retime
xmnbo late qbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xmnd in det_retime

* RETIMING
* The decision taken at one REF rise is sampled at the next ICLK rise, a cycle plus the clock
* buffer later, and EARLY changes only then.
xret qn ICLK EARLY VDD VSS det_retime

.ends det

* Static master-slave flop behind a delay stage, on one clock pin. Q follows the complement of QN
* at the CK rise. ICLK and ICLKB each carry one of these, so the two clock loads stay equal.
.subckt det_retime QN CK Q VDD VSS

* DATA DELAY
* One loaded inverter holds the decision back from the flop, so the next decision reaches it well
* after the ICLK rise that takes this one. The REF-first decision is the fast one at ff_cold, and
* it arrives here as a fall, so the pull-down is kept weak. Setup has most of a cycle to spare.
xmpd data QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, the FB-first edge rises here
xmnd data QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slow on purpose
xcd data VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds the fall back at ff_cold

* CLOCK PHASE
* CK itself drives half of every transmission gate, so the slave opens and the master's p device
* shuts without waiting for ckn.
xmpc ckn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 1.5 times minimum, opens the slave p device soon after CK
xmnc ckn CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 1.5 times minimum, opens the slave p device soon after CK

* MASTER
* Transparent while CK is low.
xmnm1 data ckn m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmpm1 data CK m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmpm2 mb m VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the slave and the output stage
xmnm2 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ drives the slave and the output stage
xmpm3 mf mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmnm3 mf mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmnm4 mf CK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmpm4 mf ckn m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper

* SLAVE
* Transparent while CK is high. The output stage hangs on s, one gate from the clock.
xmns1 mb CK s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, charges the output stage's gates
xmps1 mb ckn s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, charges the output stage's gates
xmps2 sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmns2 sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmps3 sf sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmns3 sf sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmns4 sf ckn s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
xmps4 sf CK s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper

* OUTPUT
xmpo Q s VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 15 fF of logic input
xmno Q s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 15 fF of logic input

.ends det_retime
