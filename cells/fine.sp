.subckt fine IN OUT C0 C1 C2 C3 C4 VDD VSS

* DELAY PATH
* Two banked nodes in series, one charged and one discharged for either edge, so the P/N ratio
* cancels and the bank delays both edges alike (duty is kept at every code).
xin_n in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; input gate kept near 3 fF
xin_p in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xstage1_n stage1 in_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; sets the LSB with the 1.05 um plates
xstage1_p stage1 in_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; P/N ratio trimmed for equal rise and fall
xstage2_n stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; copy of stage 1
xstage2_p stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xout_n OUT stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; same gate as stage 2, so both banked nodes see equal loads
xout_p OUT stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* WIRE LOADS
xwire_stage1 stage1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; strap over the bank, about 2.5 fF
xwire_stage2 stage2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; strap over the bank, about 2.5 fF
xwire_out OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; OUT route to split, about 2.5 fF

* CODE PULSE
* The code is taken at the stage1 fall, where the falling output edge starts, and not at OUT,
* to gain time before the next rise. At ss and 800 MHz the update can still land in the next
* stage1 rise at mid and high codes, and then that one rising edge moves.
xsense1_n stage1_b stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high threshold, fires early in the stage1 fall
xsense1_p stage1_b stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsense2_n stage2_b stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy load, keeps both banked nodes equal
xsense2_p stage2_b stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsharp_n stage1_d stage1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; squares up the slow stage1 edge
xsharp_p stage1_d stage1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwidth1_n width1 stage1_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three minimum stages set the pulse width
xwidth1_p width1 stage1_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth2_n width2 width1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth2_p width2 width1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth3_n width3 width2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth3_p width3 width2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake_nor_na open stage1_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake_nor_nb open width3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake_nor_pa take_nor_mid width3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xtake_nor_pb open stage1_d take_nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xopen_b_n open_b open VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; square pulse into five latches
xopen_b_p open_b open VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtake_n take open_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtake_p take open_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtake_b_n take_b take VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; shuts the PMOS pass after the NMOS pass
xtake_b_p take_b take VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BIT 0
* A code that moves within about 20 ps of the end of the take pulse can be caught by some
* bits and missed by others, giving one cycle of a mixed code. The logic must hold C0 to C4
* steady there.
xlatch0_pass_n latch0 take C0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; follows the code within the pulse
xlatch0_pass_p latch0 take_b C0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch0_inv_n latch0_b latch0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reads the latch node
xlatch0_inv_p latch0_b latch0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch0_keep_n1 latch0_kn latch0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum keeper, off while take is high
xlatch0_keep_n2 latch0 take_b latch0_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch0_keep_p1 latch0_kp latch0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch0_keep_p2 latch0 take latch0_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit0_inv_n bit0 latch0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_inv_p bit0 latch0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_0 plate1_0 bit0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 plate, switch RC under 10 ps
xcap1_0_0 stage1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 ; unit plate, small because 31 of them must fit the power budget

* BIT 1
xlatch1_pass_n latch1 take C1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_pass_p latch1 take_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_inv_n latch1_b latch1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_inv_p latch1_b latch1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch1_keep_n1 latch1_kn latch1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_keep_n2 latch1 take_b latch1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch1_keep_p1 latch1_kp latch1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch1_keep_p2 latch1 take latch1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_inv_n bit1 latch1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_inv_p bit1 latch1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1_b_inv_n bit1_b bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_b_inv_p bit1_b bit1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_1 plate1_1 bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 plate, switch RC under 10 ps
xcap1_1_0 stage1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xswitch2_1 plate2_1 bit1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 plate, PMOS to VDD, so an update pushes stage2 up as it rises
xcap2_1_0 stage2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 2
xlatch2_pass_n latch2 take C2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_pass_p latch2 take_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_inv_n latch2_b latch2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_inv_p latch2_b latch2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_keep_n1 latch2_kn latch2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_keep_n2 latch2 take_b latch2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch2_keep_p1 latch2_kp latch2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch2_keep_p2 latch2 take latch2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_inv_n bit2 latch2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_inv_p bit2 latch2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2_b_inv_n bit2_b bit2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_b_inv_p bit2_b bit2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_2 plate1_2 bit2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2 plates, switch RC under 10 ps
xcap1_2_0 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_2_1 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xswitch2_2 plate2_2 bit2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 2 plates, switch RC under 10 ps
xcap2_2_0 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_2_1 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 3
xlatch3_pass_n latch3 take C3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_pass_p latch3 take_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_inv_n latch3_b latch3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_inv_p latch3_b latch3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_keep_n1 latch3_kn latch3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_keep_n2 latch3 take_b latch3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch3_keep_p1 latch3_kp latch3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch3_keep_p2 latch3 take latch3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_inv_n bit3 latch3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the wider switches
xbit3_inv_p bit3 latch3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbit3_b_inv_n bit3_b bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_b_inv_p bit3_b bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch1_3 plate1_3 bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 plates, switch RC under 10 ps
xcap1_3_0 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_1 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_2 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_3_3 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xswitch2_3 plate2_3 bit3_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 4 plates, switch RC under 10 ps
xcap2_3_0 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_1 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_2 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_3_3 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* BIT 4
xlatch4_pass_n latch4 take C4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_pass_p latch4 take_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_inv_n latch4_b latch4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_inv_p latch4_b latch4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_keep_n1 latch4_kn latch4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_keep_n2 latch4 take_b latch4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatch4_keep_p1 latch4_kp latch4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatch4_keep_p2 latch4 take latch4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_inv_n bit4 latch4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit4_inv_p bit4 latch4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbit4_b_inv_n bit4_b bit4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit4_b_inv_p bit4_b bit4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch1_4 plate1_4 bit4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 plates, switch RC under 10 ps
xcap1_4_0 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_1 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_2 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_3 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_4 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_5 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_6 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap1_4_7 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xswitch2_4 plate2_4 bit4_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 8 plates, switch RC under 10 ps
xcap2_4_0 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_1 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_2 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_3 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_4 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_5 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_6 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcap2_4_7 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

.ends fine
