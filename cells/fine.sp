.subckt fine IN OUT C0 C1 C2 C3 C4 VDD VSS

* DELAY PATH
* Four banked nodes with a quarter of the plates each, so every node swings rail to rail within
* a half period at ss_hot. A restore pair between the nodes gives each driver a sharp input.
* Stage 1 and stage 2 move in opposite directions on every edge, as do stage 3 and stage 4, so
* the P/N ratio cancels. Bit 0 has one plate on stage 1 and one on stage 2.
xin_n in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ drives the stage 1 gate, about 5 fF on IN
xin_p in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage1_n stage1 in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sized with the 1.05 um plate for the ff_cold range
xstage1_p stage1 in_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xrestore1a_n restore1a stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ small, keeps the load off the banked node
xrestore1a_p restore1a stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xrestore1b_n restore1b restore1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ sharp edge into the next driver
xrestore1b_p restore1b restore1a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_n stage2 restore1b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of stage 1
xstage2_p stage2 restore1b VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xrestore2a_n restore2a stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xrestore2a_p restore2a stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xrestore2b_n restore2b restore2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xrestore2b_p restore2b restore2a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage3_n stage3 restore2b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xstage3_p stage3 restore2b VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xrestore3a_n restore3a stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xrestore3a_p restore3a stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xrestore3b_n restore3b restore3a VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xrestore3b_p restore3b restore3a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage4_n stage4 restore3b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xstage4_p stage4 restore3b VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xout_n OUT stage4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ drives the split like restore1b drives a stage
xout_p OUT stage4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
xwire_stage1 stage1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ strap over 16 plates, about 2.5 fF
xwire_stage2 stage2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_stage3 stage3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_stage4 stage4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_out OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ OUT route to split, about 2.5 fF

* CODE TAKE
* Each node has its own latches, open while the node rests at the rail where its plate switches
* have nothing to move: stage1 and stage3 low for the NMOS switches, stage2 and stage4 high for
* the PMOS switches. A window opens once the node has passed the next gate threshold and closes
* one gate before the driver input of the node moves. Every latch follows C directly. A node
* weighs ceil(code/2) or floor(code/2) plates, both monotonic, so a code that some nodes have
* taken and others not yet gives an edge between the two codes. Open plates are held at the
* switch rail while the window is open, because a floating plate leaks toward it at 110 C.
xsense2_n stage2_high_b stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, so take3 closes as soon as stage2 starts to fall
xsense2_p stage2_high_b stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsense4_n stage4_b stage4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsense4_p stage4_b stage4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtake1_na take1 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes on the IN rise, one gate before in_b moves
xtake1_nb take1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtake1_pa take1_mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.696 pd=2.69 ps=5.38
xtake1_pb take1 stage1 take1_mid VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=2.69
xtake1_b_n take1_b take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtake1_b_p take1_b take1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xtake2_na take2 restore2a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage1 closes the window before restore1a has switched
xtake2_nb take2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtake2_pa take2_mid stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.696 pd=2.69 ps=5.38
xtake2_pb take2 restore2a take2_mid VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=2.69
xtake2_b_n take2_b take2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtake2_b_p take2_b take2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xtake3_na take3 stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage2_high_b closes the window as stage2 starts to fall
xtake3_nb take3 stage2_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtake3_pa take3_mid stage2_high_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.696 pd=2.69 ps=5.38
xtake3_pb take3 stage3 take3_mid VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=2.69
xtake3_b_n take3_b take3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtake3_b_p take3_b take3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xtake4_na take4 stage4_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage3 closes the window before restore3a has switched
xtake4_nb take4 stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtake4_pa take4_mid stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.696 pd=2.69 ps=5.38
xtake4_pb take4 stage4_b take4_mid VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=2.69
xtake4_b_n take4_b take4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtake4_b_p take4_b take4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* BIT 0
xlatch1_0_pass_n latch1_0 take1 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the code while take is high
xlatch1_0_pass_p latch1_0 take1_b C0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_0_inv_n latch1_0_b latch1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_0_inv_p latch1_0_b latch1_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_0_keep_n1 latch1_0_kn latch1_0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum keeper, off while the latch is open
xlatch1_0_keep_n2 latch1_0 take1_b latch1_0_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_0_keep_p1 latch1_0_kp latch1_0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_0_keep_p2 latch1_0 take1 latch1_0_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_0_n bit1_0 latch1_0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_0_p bit1_0 latch1_0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_0 plate1_0 bit1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 plate, switch RC under 10 ps
xreset1_0 plate1_0 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an open plate at VSS during the window
xcap1_0_0 stage1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit plate, the kit minimum is 1 um
xlatch2_0_pass_n latch2_0 take2 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_0_pass_p latch2_0 take2_b C0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_0_inv_n latch2_0_b latch2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_0_inv_p latch2_0_b latch2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_0_keep_n1 latch2_0_kn latch2_0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_0_keep_n2 latch2_0 take2_b latch2_0_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_0_keep_p1 latch2_0_kp latch2_0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_0_keep_p2 latch2_0 take2 latch2_0_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_0_n bit2_0 latch2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_0_p bit2_0 latch2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch2_0 plate2_0 bit2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 plate, PMOS to VDD
xreset2_0 plate2_0 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an open plate at VDD during the window
xcap2_0_0 stage2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 1
xlatch1_1_pass_n latch1_1 take1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_1_pass_p latch1_1 take1_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_1_inv_n latch1_1_b latch1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_1_inv_p latch1_1_b latch1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_1_keep_n1 latch1_1_kn latch1_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_1_keep_n2 latch1_1 take1_b latch1_1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_1_keep_p1 latch1_1_kp latch1_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_1_keep_p2 latch1_1 take1 latch1_1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_1_n bit1_1 latch1_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_1_p bit1_1 latch1_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_1 plate1_1 bit1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 plate, switch RC under 10 ps
xreset1_1 plate1_1 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_1_0 stage1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch2_1_pass_n latch2_1 take2 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_1_pass_p latch2_1 take2_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_1_inv_n latch2_1_b latch2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_1_inv_p latch2_1_b latch2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_1_keep_n1 latch2_1_kn latch2_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_1_keep_n2 latch2_1 take2_b latch2_1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_1_keep_p1 latch2_1_kp latch2_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_1_keep_p2 latch2_1 take2 latch2_1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_1_n bit2_1 latch2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_1_p bit2_1 latch2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch2_1 plate2_1 bit2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 plate, PMOS to VDD
xreset2_1 plate2_1 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_1_0 stage2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch3_1_pass_n latch3_1 take3 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_1_pass_p latch3_1 take3_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_1_inv_n latch3_1_b latch3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_1_inv_p latch3_1_b latch3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_1_keep_n1 latch3_1_kn latch3_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_1_keep_n2 latch3_1 take3_b latch3_1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch3_1_keep_p1 latch3_1_kp latch3_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_1_keep_p2 latch3_1 take3 latch3_1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_1_n bit3_1 latch3_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_1_p bit3_1 latch3_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch3_1 plate3_1 bit3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 plate, switch RC under 10 ps
xreset3_1 plate3_1 take3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_1_0 stage3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch4_1_pass_n latch4_1 take4 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_1_pass_p latch4_1 take4_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_1_inv_n latch4_1_b latch4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_1_inv_p latch4_1_b latch4_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_1_keep_n1 latch4_1_kn latch4_1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_1_keep_n2 latch4_1 take4_b latch4_1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch4_1_keep_p1 latch4_1_kp latch4_1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_1_keep_p2 latch4_1 take4 latch4_1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_1_n bit4_1 latch4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_1_p bit4_1 latch4_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch4_1 plate4_1 bit4_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 plate, PMOS to VDD
xreset4_1 plate4_1 take4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4_1_0 stage4 plate4_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 2
xlatch1_2_pass_n latch1_2 take1 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_2_pass_p latch1_2 take1_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_2_inv_n latch1_2_b latch1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_2_inv_p latch1_2_b latch1_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_2_keep_n1 latch1_2_kn latch1_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_2_keep_n2 latch1_2 take1_b latch1_2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_2_keep_p1 latch1_2_kp latch1_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_2_keep_p2 latch1_2 take1 latch1_2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_2_n bit1_2 latch1_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_2_p bit1_2 latch1_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_2 plate1_2 bit1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 plates, switch RC under 10 ps
xreset1_2 plate1_2 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_2_0 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_2_1 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch2_2_pass_n latch2_2 take2 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_2_pass_p latch2_2 take2_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_2_inv_n latch2_2_b latch2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_2_inv_p latch2_2_b latch2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_2_keep_n1 latch2_2_kn latch2_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_2_keep_n2 latch2_2 take2_b latch2_2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_2_keep_p1 latch2_2_kp latch2_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_2_keep_p2 latch2_2 take2 latch2_2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_2_n bit2_2 latch2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_2_p bit2_2 latch2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch2_2 plate2_2 bit2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ 2 plates, PMOS to VDD
xreset2_2 plate2_2 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_2_0 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_2_1 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch3_2_pass_n latch3_2 take3 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_2_pass_p latch3_2 take3_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_2_inv_n latch3_2_b latch3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_2_inv_p latch3_2_b latch3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_2_keep_n1 latch3_2_kn latch3_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_2_keep_n2 latch3_2 take3_b latch3_2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch3_2_keep_p1 latch3_2_kp latch3_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_2_keep_p2 latch3_2 take3 latch3_2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_2_n bit3_2 latch3_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_2_p bit3_2 latch3_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch3_2 plate3_2 bit3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 plates, switch RC under 10 ps
xreset3_2 plate3_2 take3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_2_0 stage3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_2_1 stage3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch4_2_pass_n latch4_2 take4 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_2_pass_p latch4_2 take4_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_2_inv_n latch4_2_b latch4_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_2_inv_p latch4_2_b latch4_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_2_keep_n1 latch4_2_kn latch4_2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_2_keep_n2 latch4_2 take4_b latch4_2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch4_2_keep_p1 latch4_2_kp latch4_2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_2_keep_p2 latch4_2 take4 latch4_2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_2_n bit4_2 latch4_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_2_p bit4_2 latch4_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch4_2 plate4_2 bit4_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ 2 plates, PMOS to VDD
xreset4_2 plate4_2 take4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4_2_0 stage4 plate4_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_2_1 stage4 plate4_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 3
xlatch1_3_pass_n latch1_3 take1 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_3_pass_p latch1_3 take1_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_3_inv_n latch1_3_b latch1_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_3_inv_p latch1_3_b latch1_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_3_keep_n1 latch1_3_kn latch1_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_3_keep_n2 latch1_3 take1_b latch1_3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_3_keep_p1 latch1_3_kp latch1_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_3_keep_p2 latch1_3 take1 latch1_3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_3_n bit1_3 latch1_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_3_p bit1_3 latch1_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_3 plate1_3 bit1_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 4 plates, switch RC under 10 ps
xreset1_3 plate1_3 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_3_0 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_1 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_2 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_3 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch2_3_pass_n latch2_3 take2 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_3_pass_p latch2_3 take2_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_3_inv_n latch2_3_b latch2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_3_inv_p latch2_3_b latch2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_3_keep_n1 latch2_3_kn latch2_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_3_keep_n2 latch2_3 take2_b latch2_3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_3_keep_p1 latch2_3_kp latch2_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_3_keep_p2 latch2_3 take2 latch2_3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_3_n bit2_3 latch2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_3_p bit2_3 latch2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch2_3 plate2_3 bit2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ 4 plates, PMOS to VDD
xreset2_3 plate2_3 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_3_0 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_1 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_2 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_3 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch3_3_pass_n latch3_3 take3 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_3_pass_p latch3_3 take3_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_3_inv_n latch3_3_b latch3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_3_inv_p latch3_3_b latch3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_3_keep_n1 latch3_3_kn latch3_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_3_keep_n2 latch3_3 take3_b latch3_3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch3_3_keep_p1 latch3_3_kp latch3_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_3_keep_p2 latch3_3 take3 latch3_3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_3_n bit3_3 latch3_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_3_p bit3_3 latch3_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch3_3 plate3_3 bit3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 4 plates, switch RC under 10 ps
xreset3_3 plate3_3 take3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_3_0 stage3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_3_1 stage3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_3_2 stage3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_3_3 stage3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch4_3_pass_n latch4_3 take4 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_3_pass_p latch4_3 take4_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_3_inv_n latch4_3_b latch4_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_3_inv_p latch4_3_b latch4_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_3_keep_n1 latch4_3_kn latch4_3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_3_keep_n2 latch4_3 take4_b latch4_3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch4_3_keep_p1 latch4_3_kp latch4_3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_3_keep_p2 latch4_3 take4 latch4_3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_3_n bit4_3 latch4_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_3_p bit4_3 latch4_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch4_3 plate4_3 bit4_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ 4 plates, PMOS to VDD
xreset4_3 plate4_3 take4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4_3_0 stage4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_3_1 stage4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_3_2 stage4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_3_3 stage4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 4
xlatch1_4_pass_n latch1_4 take1 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_4_pass_p latch1_4 take1_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_4_inv_n latch1_4_b latch1_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_4_inv_p latch1_4_b latch1_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_4_keep_n1 latch1_4_kn latch1_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_4_keep_n2 latch1_4 take1_b latch1_4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_4_keep_p1 latch1_4_kp latch1_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_4_keep_p2 latch1_4 take1 latch1_4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_4_n bit1_4 latch1_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1_4_p bit1_4 latch1_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch1_4 plate1_4 bit1_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 8 plates, switch RC under 10 ps
xreset1_4 plate1_4 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_4_0 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_1 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_2 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_3 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_4 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_5 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_6 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_7 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch2_4_pass_n latch2_4 take2 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_4_pass_p latch2_4 take2_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_4_inv_n latch2_4_b latch2_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_4_inv_p latch2_4_b latch2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_4_keep_n1 latch2_4_kn latch2_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_4_keep_n2 latch2_4 take2_b latch2_4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_4_keep_p1 latch2_4_kp latch2_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_4_keep_p2 latch2_4 take2 latch2_4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_4_n bit2_4 latch2_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2_4_p bit2_4 latch2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch2_4 plate2_4 bit2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ 8 plates, PMOS to VDD
xreset2_4 plate2_4 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_4_0 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_1 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_2 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_3 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_4 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_5 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_6 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_7 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch3_4_pass_n latch3_4 take3 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_4_pass_p latch3_4 take3_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_4_inv_n latch3_4_b latch3_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_4_inv_p latch3_4_b latch3_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_4_keep_n1 latch3_4_kn latch3_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_4_keep_n2 latch3_4 take3_b latch3_4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch3_4_keep_p1 latch3_4_kp latch3_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_4_keep_p2 latch3_4 take3 latch3_4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_4_n bit3_4 latch3_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_4_p bit3_4 latch3_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch3_4 plate3_4 bit3_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 8 plates, switch RC under 10 ps
xreset3_4 plate3_4 take3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_4_0 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_1 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_2 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_3 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_4 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_5 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_6 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap3_4_7 stage3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xlatch4_4_pass_n latch4_4 take4 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_4_pass_p latch4_4 take4_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_4_inv_n latch4_4_b latch4_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_4_inv_p latch4_4_b latch4_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_4_keep_n1 latch4_4_kn latch4_4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_4_keep_n2 latch4_4 take4_b latch4_4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch4_4_keep_p1 latch4_4_kp latch4_4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_4_keep_p2 latch4_4 take4 latch4_4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_4_n bit4_4 latch4_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit4_4_p bit4_4 latch4_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch4_4 plate4_4 bit4_4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ 8 plates, PMOS to VDD
xreset4_4 plate4_4 take4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4_4_0 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_1 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_2 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_3 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_4 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_5 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_6 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap4_4_7 stage4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

.ends fine
