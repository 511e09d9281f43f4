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

* LAUNCH CORE, COPY
* The netlister takes each cell's subcircuits from its own file, so the freeze twin carries an exact
* copy of launch.sp's launch_core (tests/test_acquisition.tcl compares the two).
.subckt launch_core IN WIN HOLD LATCH DRIVE_IN OUT FIRED VDD VSS

* HOLD BUFFERS
* The output stays enabled about 200 ps past the HOLD fall (tt), so A0 is not left floating while
* the capture turns the line round.
xhold_n1 hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on HOLD
xhold_p1 hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the late release
xhold_c hold_b VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, release delay
xhold_n2 hold_i hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output enable
xhold_p2 hold_i hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* RISE PULSE
xpulse_n1 in_1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three stages set the pulse width
xpulse_p1 in_1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpulse_n2 in_2 in_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_p2 in_2 in_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpulse_n3 in_d in_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_p3 in_d in_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET WHILE WIN
xset_na set_b IN set_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ three in series, 3x minimum
xset_nb set_m1 in_d set_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
xset_nc set_m2 WIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xset_pa set_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xset_pb set_b in_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_pc set_b WIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLEAR PULSE
* The latch is cleared by a short pulse at the HOLD rise and then holds through the HOLD fall.
* The first stage is slowed with a MIM because three bare inverters gave an 80 ps pulse at
* ff_cold, too short to flip a set latch.
xclr_n1 hold_d1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three stages set the pulse width
xclr_p1 hold_d1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclr_c hold_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF, pulse about 150 ps at ff_cold
xclr_n2 hold_d2 hold_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr_p2 hold_d2 hold_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclr_n3 hold_d3 hold_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr_p3 hold_d3 hold_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclr_na clr_b HOLD clr_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ one latch gate
xclr_nb clr_m hold_d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xclr_pa clr_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr_pb clr_b hold_d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRED LATCH
* NAND pair, set by the pulse, so later input rises cannot undo a launch.
xfire_na LATCH set_b fire_m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ small latch
xfire_nb fire_m1 keep VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xfire_pa LATCH set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfire_pb latch keep VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_na keep LATCH keep_m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xkeep_nb keep_m1 clr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xkeep_pa keep LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb keep clr_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ flips the latch within the pulse

* DRIVE AND FIRED
xdrive_n1 drive_b DRIVE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_p1 drive_b DRIVE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrive_n2 drive drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output gates and the capture's bit 0
xdrive_p2 drive drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfired_n FIRED drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one capture gate
xfired_p FIRED drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* Enables sit at OUT, so in hold only their drains load A0.
xout_pe OUT hold_b out_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ pulls OUT up while the line settles
xout_pd out_p drive VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xout_ne OUT hold_i out_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ fast launch edge
xout_nd out_n drive VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

.ends launch_core

* FREEZE
* The freeze edge is the ICLK rise that closes the window. It passes a copy of the MUX gate into a
* node loaded like Q, and then the launch core, so the freeze tracks the launch gate for gate.
* OUT is HOLD for the capture and the launch: high from the HOLD rise until the freeze. The MUX copy's
* node closes WIN, so the window shuts when the freeze edge reaches the core.
.subckt freeze ICLK CLOSE HOLD OUT muxq VDD VSS

* MUX COPY
xmux_na mux_b ICLK mux_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ copy of the SUM's MUX gate
xmux_nb mux_m CLOSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xmux_pa mux_b ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux_pb mux_b CLOSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux_p muxq mux_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmux_n muxq mux_b mux_low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xmux_e mux_low VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* Q carries the fine bank's input, its route and the SUM drivers
xq_c muxq VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ Q route
xq_fn VSS muxq VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ fine input
xq_fp VDD muxq VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xq_dp muxq VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ SUM set driver drain, off
xq_dn muxq VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ SUM reset driver drain, off

xcore muxq VDD HOLD latched latched OUT fired VDD VSS launch_core

* HOLD LOW KEEPS OUT LOW
* The core's output floats once its enables turn off after the HOLD fall.
xoff_n hold_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_p hold_n HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff OUT hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the core's pull-up
* FIRED carries one capture gate in the launch
xfired_load VSS fired VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends freeze

* DIVIDER AND ACQUISITION SEQUENCER

.subckt div CLK CLKB RSTN ACQREQ FWD BWD LCLK SEL SUMHOLD HOLD WIN VDD VSS

* CLOCK BUFFER
* fanout of three into the two half-rate flops and the synchronizer
xckr1p ckrb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckr1n ckrb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckr2p ckr ckrb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckr2n ckr ckrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* CLKB clocks the five sequencer flops directly and CLK drives the WIN gates and a plate, which keeps
* the two input charges within about 2 fF.
xwclk CLK VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ balances the flop clock gates on CLKB
* ckr runs about 12 um past three flops (1.5 fF), smallest plate
xwckr ckr VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* RESET SYNCHRONIZER
* Every flop leaves reset on the first CLK rise after RSTN rises. The first LCLK rise is then always
* the ninth CLK rise after release.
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
* LCLK is high in reset and first rises on the second zc1 rise, the ninth CLK rise after release.
* Every read tick then comes three cycles after the window closes, from reset and in operation, so
* the detector has decided on the first held edge at k = 2 (REF + 474 ps at ss_hot, against ICLK
* to LCLK of about 590 ps). The second flop is the fully reset one because zc1 is high in reset.
xcnt2 zc2 zc1 VDD rst zc2 VDD VSS div_tspcf
* 5 fF logic input
xlclkp LCLK zc2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlclkn LCLK zc2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEQUENCER STATE
* A token moves through five flops on the CLK falls, one CK cycle each: q1 starts the SUM reset
* 2.5 cycles before the window, q2 moves the MUX, q3 arms the window opening, q4 arms the closing
* edge and q5 ends the acquisition. Odd flops are active high and even ones active low, so no
* inverter sits between them.
xq1 dq1 CLKB VDD rst q1 VDD VSS div_tspc
xq2 q1 CLKB run VSS q2b VDD VSS div_tspc
xq3 q2b CLKB VDD rst q3 VDD VSS div_tspc
xq4 q3 CLKB run VSS q4b VDD VSS div_tspc
xq5 q4b CLKB VDD rst q5 VDD VSS div_tspc

* SERVED LATCH
* Set by SEL and cleared while ACQREQ is low. A request must therefore be seen low before it is served
* again.
* A static latch needs no clock, which saves a flop on CLKB.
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

* FIRST FLOP INPUT
* dq1 = not (FWD and ACQREQ and srvb)
* FWD arrives last (350 ps after CLK at ss_hot) and its 3x stack is doubled to meet setup at the CLK fall
xdseln1 dq1 FWD dsel1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xdseln2 dsel1 ACQREQ dsel2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xdseln3 dsel2 srvb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xdselp1 dq1 FWD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp2 dq1 ACQREQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdselp3 dq1 srvb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* END OF ACQUISITION
* rb5 = not (q5 or rst), clears the SEL and SUMHOLD latches
xrb5n1 rb5 q5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb5n2 rb5 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb5p1 rb5_m q5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrb5p2 rb5 rst rb5_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xq1in q1b q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1ip q1b q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SUMHOLD LATCH
* NAND pair set by q1 and cleared by q5. SUM stays reset from 2.5 cycles before the window to the
* CLK fall after it, so no hold-path edge reaches FB in the window and the first output comes from
* the next ICLK rise, on the new count.
xshn1 shl q1b sh1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xshn2 sh1 shr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xshp1 shl q1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshp2 shl shr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrn1 shr rb5 shr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xshrn2 shr1 shl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xshrp1 shr rb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrp2 shr shl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SUM and freeze HOLD inputs, about 8 fF
xshbn shlb shl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshbp shlb shl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshon SUMHOLD shlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshop SUMHOLD shlb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SEL LATCH
* NAND pair set by q2 and cleared by q5. The MUX passes ICLK from the CLK fall 1.5 cycles before
* the window until the CLK fall after it, when both ICLK and Q are low.
xsln1 sll q2b sl1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xsln2 sl1 slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xslp1 sll q2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslp2 sll slr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslrn1 slr rb5 slr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xslrn2 slr1 sll VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xslrp1 slr rb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslrp2 slr sll VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* selb drives the SEL buffer and the window latch
xselbp selb sll VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselbn selb sll VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 5 fF SUM input and three gates here
xselp SEL selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xseln SEL selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WINDOW ARMING
* w arms the opening ICLK rise and CLOSE the closing one. CLOSE also gates the freeze twin's MUX
* copy, which takes exactly that ICLK rise.
xwbn wb q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwbp wb q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwn w wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp w wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcln CLOSE q4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclp CLOSE q4b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WIN LATCH
* The latch holds the window open from the opening CLK rise until the closing one, a few gates late
* at each end. WIN itself comes from the WIN gate below.
* set = w and SEL and CLK, reset = CLOSE and CLK, NAND latch cleared in reset.
* w and SEL settle half a cycle or more before the opening rise, so they are combined ahead of it and
* the opening edge crosses a two-high stack only.
xwan1 warm_b w warm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, not timed
xwan2 warm1 SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xwap1 warm_b w VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwap2 warm_b SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwain warm warm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwaip warm warm_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwsn1 wset_b warm wset1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.3625 pd=5.58 ps=2.79 $ the window opens from this edge
xwsn2 wset1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.3625 as=0.725 pd=2.79 ps=5.58
xwsp1 wset_b warm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xwsp2 wset_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrn1 wrst_b CLOSE wrst1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xwrn2 wrst1 VDD wrst2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xwrn3 wrst2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwrp1 wrst_b CLOSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xwin1n winlb winl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwin1p winlb winl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIN GATE
* WIN = (opening or latched) and not frozen, one gate from both of its triggers. The latch alone is
* four gates late at each end, so at ss the window shut about 2 units after the run reached zero and
* a run of -2 units read count 0. The opening now follows wset_b, the closing the freeze twin's MUX
* copy, which sits one gate before its core as sumq does in the launch.
xwgn1 WIN wset_b wg1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ 5 fF launch input
xwgn2 wg1 winlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwgn3 WIN frozen VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast close
xwgp1 wg2 wset_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=0.725 pd=10.58 ps=5.29 $ fast opening through the series pair
xwgp2 wg2 winlb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds WIN once latched, not timed
xwgp3 WIN frozen wg2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58

* FREEZE EDGE
* HOLD, the rise line's forward mode, rises after SUMHOLD and falls at the freeze
xfreeze CLK CLOSE SUMHOLD HOLD frozen VDD VSS freeze

.ends div
