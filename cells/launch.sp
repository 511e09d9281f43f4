.subckt launch FBB WIN HOLD OUT FIRED VDD VSS

* HOLD BUFFERS
* The output stays enabled about 200 ps past the HOLD fall (tt), until the capture is about to turn
* the line round, so A0 is not left floating in between.
xhold_n1 hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the divider
xhold_p1 hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the late release
xhold_c hold_b VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, release delay
xhold_n2 hold_i hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output enable
xhold_p2 hold_i hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CENTRING DUMMY
* The dummy sits ahead of the WIN check, so the window accepts the FBB rise that arrives a dummy delay
* early and the launch edge still reaches A0 before the capture freezes the line.
* Retune with the MIM alone: each fF of plate adds about 7 ps at tt (1 x 1 um gives 115 ps, 3 x 3 um 240 ps).
xdummy_n1 dummy_b FBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the MIM sets the delay
xdummy_p1 dummy_b FBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_c dummy_b VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 2 x 2 um, about 9 fF: FBB to fbbd 140 ps at tt, 210 at ss_hot, 100 at ff_cold
xdummy_n2 fbbd dummy_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge after the slow node
xdummy_p2 fbbd dummy_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FBB RISE PULSE
xpulse_n1 fbb_1 fbbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three stages set the pulse width
xpulse_p1 fbb_1 fbbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpulse_n2 fbb_2 fbb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_p2 fbb_2 fbb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpulse_n3 fbb_d fbb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_p3 fbb_d fbb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET WHILE WIN
xset_na set_b fbbd set_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ three in series, 3x minimum
xset_nb set_m1 fbb_d set_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
xset_nc set_m2 WIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xset_pa set_b fbbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xset_pb set_b fbb_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_pc set_b WIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLEAR PULSE
* The latch is cleared by a short pulse at the HOLD rise and then holds through the HOLD fall, so the
* capture reads FIRED after the line has frozen. Three bare inverters gave an 80 ps pulse at ff_cold,
* too short to flip a set latch, so the first stage is slowed with a MIM and the keep pull-up widened.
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
* NAND pair, set by the pulse, so later FBB rises cannot undo a launch.
xfire_na latch set_b fire_m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ small latch
xfire_nb fire_m1 keep VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xfire_pa latch set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfire_pb latch keep VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_na keep latch keep_m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xkeep_nb keep_m1 clr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xkeep_pa keep latch VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb keep clr_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ flips the latch within the pulse

* DRIVE AND FIRED
xdrive_n1 drive_b latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_p1 drive_b latch VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrive_n2 drive drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output gates and the capture's bit 0
xdrive_p2 drive drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfired_n FIRED drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one capture gate
xfired_p FIRED drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* Enables sit at OUT, so in hold only their drains load A0.
xout_pe OUT hold_b out_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ pulls A0 up while the line settles
xout_pd out_p drive VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xout_ne OUT hold_i out_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ fast launch edge into A0
xout_nd out_n drive VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

.ends launch
