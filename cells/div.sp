* FLOPS

* Positive-edge TSPC flop, Z holds the complement of D. SETN low forces Z high and CLR high forces Z low.
* Both also force the first stage, and a release while CK is high then leaves Z alone until the next edge.
.subckt div_tspcf D CK SETN CLR Z VDD VSS
* first stage, minimum since only setup depends on it
xp1 a1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xp2 a2 CLR a1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xp3 X CK a2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn1 X D a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn2 a3 SETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xp4 X SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 X CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage, 2x stack so Y falls before the third stage can pull Z down
xp5 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 Y X a4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xn5 a4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* third stage. Z rises two stages after CK and falls one stage after it. The 0.66 um pull-down is
* trimmed against the 1.68 um pull-up until both output edges leave the same time after CK.
xp6 Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn6 Z CK a5 VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.0957 pd=1.9 ps=0.95
xn7 a5 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.0957 as=0.1914 pd=0.95 ps=1.9
* reset, minimum
xp7 Z SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn8 Z CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div_tspcf

* Small TSPC flop for the synchronizer, counter and sequencer. CLR acts on Z alone, which is enough
* where no clock edge arrives during reset or the data input already sits at the reset value.
.subckt div_tspc D CK SETN CLR Z VDD VSS
* first stage, minimum
xp1 a1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xp2 X CK a1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn1 X D a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn2 a2 SETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xp3 X SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage, twice the third so a held-high Z dips by under 0.45 V at a CK rise
xp4 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 Y X a3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xn4 a3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* third stage, one inverter load
xp5 Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 Z CK a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn6 a4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* reset, minimum
xp6 Z SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 Z CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div_tspc

* DIVIDER AND ACQUISITION SEQUENCER

.subckt div CLK CLKB RSTN ACQREQ FWD BWD LCLK SEL HOLD WIN VDD VSS

* CLOCK BUFFER
* fanout of three into the two half-rate flops and the synchronizer
xckr1p ckrb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckr1n ckrb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckr2p ckr ckrb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckr2n ckr ckrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* CLKB clocks the two sequencer flops directly and CLK drives the HOLD gate, which keeps the two
* input charges within about 1.5 fF.
* ckr runs about 12 um past three flops (1.5 fF), smallest plate
xwckr ckr VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* RESET SYNCHRONIZER
* Every flop leaves reset on the first CLK rise after RSTN rises. The first LCLK rise is then always
* the seventh CLK rise after release.
xsync RSTN ckr RSTN VSS zsync VDD VSS div_tspc
* under ten gate loads each
xrunp run zsync VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn run zsync VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp rst run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstn rst run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HALF-RATE FLOPS
* FWD toggles on its own Z and BWD copies the old FWD. The pair therefore recovers from any upset.
xfwd zfwd ckr run VSS zfwd VDD VSS div_tspcf
xbwd FWD ckr VDD rst zbwd VDD VSS div_tspcf
* identical drivers, about 15 fF each with 5 fF of it outside
xfwdp FWD zfwd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfwdn FWD zfwd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbwdp BWD zbwd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbwdn BWD zbwd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matches the D input that zfwd also drives
xdzbwdn VSS zbwd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdzbwdp VDD zbwd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 15 um of route inside the block each (2 fF), smallest plate
xwfwd FWD VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwbwd BWD VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* LCLK COUNTER
* Clocked by BWD so that LCLK rises with a FWD fall. ACQREQ then has 1.5 CK cycles to settle before
* the next CLK fall with FWD high samples it.
xcnt1 zc1 BWD run VSS zc1 VDD VSS div_tspc
* one flop clock load
xc1p c1 zc1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n c1 zc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LCLK is high in reset and first rises on the second toggle
xcnt2 zc2 c1 VDD rst zc2 VDD VSS div_tspc
* 5 fF logic input
xlclkp LCLK zc2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlclkn LCLK zc2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEQUENCER STATE
* zsel is SEL and zwin is SEL one cycle later, both sampled on the CLK fall. Both D inputs idle high
* and no internal node of these flops moves between acquisitions.
xsel dsel CLKB VDD rst zsel VDD VSS div_tspc
xwin selb CLKB VDD rst zwin VDD VSS div_tspc
* selb drives the HOLD gate and the window flop
xselbp selb zsel VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselbn selb zsel VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 5 fF SUM input and three gates here
xselp SEL selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xseln SEL selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two or three gate loads
xwbp wb zwin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbn wb zwin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp w wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwn w wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SERVED LATCH
* Set by SEL and cleared while ACQREQ is low. A request must therefore be seen low before it is served
* again.
* A static latch needs no clock, which saves a third flop on CLKB.
* rq = not (ACQREQ and run), minimum
xrqn1 rq ACQREQ rq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xrqn2 rq1 run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xrqp1 rq ACQREQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqp2 rq run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled NOR pair, minimum with 2x stacked pull-ups
xsrvn1 srv rq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrvn2 srv srvb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrvp1 srv1 rq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsrvp2 srv srvb srv1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xsrvbn1 srvb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrvbn2 srvb srv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrvbp1 srvb1 SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsrvbp2 srvb srv srvb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* NEXT SEL
* dsel = not (FWD and ACQREQ and srvb or SEL and wb)
* FWD arrives last (350 ps after CLK at ss_hot) and its 3x stack is doubled to meet setup at the CLK fall
xdseln1 dsel FWD dsel1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xdseln2 dsel1 ACQREQ dsel2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xdseln3 dsel2 srvb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* rest minimum
xdseln4 dsel SEL dsel4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xdseln5 dsel4 wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xdselp1 dsel6 FWD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp2 dsel6 ACQREQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp3 dsel6 srvb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp4 dsel SEL dsel6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp5 dsel wb dsel6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WINDOW
* winb = not (w and FWD), the FWD-high period of the acquisition, keeps HOLD high in its second half.
* minimum NAND
xwinbn1 winb w winb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xwinbn2 winb1 FWD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xwinbp1 winb w VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwinbp2 winb FWD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIN LATCH
* WIN runs from the CLK rise that opens the window to the CLK rise that closes it, a few gates later.
* FWD lags CLK by a flop and two inverters, too late for the launch to reach A0 before the freeze.
* set = w and SEL and CLK, reset = w and not SEL and CLK, NAND latch cleared in reset
xwsn1 wset_b w wset1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ 3-stack at 2x minimum
xwsn2 wset1 SEL wset2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xwsn3 wset2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwsp1 wset_b w VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsp2 wset_b SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsp3 wset_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrn1 wrst_b w wrst1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xwrn2 wrst1 selb wrst2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xwrn3 wrst2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwrp1 wrst_b w VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrp2 wrst_b selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrp3 wrst_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch: winl = not (wset_b and winr), winr = not (wrst_b and winl and run)
xwln1 winl wset_b wl1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xwln2 wl1 winr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwlp1 winl wset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwlp2 winl winr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrln1 winr wrst_b wr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xwrln2 wr1 winl wr2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xwrln3 wr2 run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwrlp1 winr wrst_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrlp2 winr winl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrlp3 winr run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 fF launch input
xwin1n winlb winl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwin1p winlb winl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwinn WIN winlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwinp WIN winlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD
* HOLD = not (selb and (winb or CLK)), so it is SEL, or WIN until the CLK rise that ends the window.
* It falls one gate after that CLK rise, early enough for the capture to turn the line round while ICLK
* is still high, so the edge already in the line comes back as the first held edge.
* pull-down and SEL pull-up into 70 fF (capture, launch, SUM)
xholdn1 HOLD selb hold1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81
xholdn2 hold1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
xholdp1 HOLD selb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* only hold a level
xholdn3 hold1 winb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xholdp2 hold2 winb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xholdp3 HOLD CLK hold2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

.ends div
