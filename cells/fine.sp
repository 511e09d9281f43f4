.subckt fine IN OUT C0 C1 C2 C3 C4 VDD VSS

* DELAY PATH
* Two banked nodes in series, one charged and one discharged for either edge, so the P/N ratio
* cancels and the bank delays both edges alike. Every bit, bit 0 included, has the same plates on
* both nodes, so the duty cycle does not move with the code.
xin_n in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ drives the doubled stage 1 gate, about 5 fF on IN
xin_p in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage1_n stage1 in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ sets the LSB with one 1.13 um plate on each node
xstage1_p stage1 in_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ P/N ratio trimmed for equal rise and fall
xstage2_n stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ copy of stage 1
xstage2_p stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xout_n OUT stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ same gate as stage 2, so both banked nodes see equal loads
xout_p OUT stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* WIRE LOADS
xwire_stage1 stage1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ strap over the bank, about 5 fF
xwire_stage2 stage2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ strap over the bank, about 5 fF
xwire_out OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ OUT route to split, about 2.5 fF

* CODE TAKE
* Each bank switches only while its node rests at the level where its plate switches have
* nothing to move: stage1 low for the NMOS switches, stage2 high for the PMOS switches. Both
* rests follow the output fall. The stage 1 latches follow the code while stage1 is low and IN is
* still low, so they close on the IN rise before stage1 moves. The stage 2 latches copy them while
* stage2 is above the xsense2 threshold. Their input has settled before stage2 falls, so a code
* change reaches both nodes on the same rising edge.
xtake1_na take1 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ wide, so the latch opens only near the end of the stage1 fall
xtake1_nb take1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ wide, closes the latch within one gate of the IN rise
xtake1_pa take1_mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
xtake1_pb take1 stage1 take1_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xtake1_b_n take1_b take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtake1_b_p take1_b take1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsense2_n take2_b stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, opens the stage 2 latches near the top of the stage2 rise
xsense2_p take2_b stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtake2_n take2 take2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtake2_p take2 take2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* PLATE RESET
* An open plate floats and leaks toward its switch rail at 110 C, so switching it on would kick
* the node. A short pulse at the start of each rest resets every open plate to the switch rail.
* The pulse lasts about three gates from the opening of the latches.
xtake1_d1_n take1_d1 take1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake1_d1_p take1_d1 take1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtake1_d2_n take1_d2 take1_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake1_d2_p take1_d2 take1_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset1_na reset1 take1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xreset1_nb reset1 take1_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xreset1_pa reset1_mid take1_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xreset1_pb reset1 take1_b reset1_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xtake2_d1_n take2_d1 take2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake2_d1_p take2_d1 take2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtake2_d2_n take2_d2 take2_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtake2_d2_p take2_d2 take2_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset2_na reset2 take2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xreset2_nb reset2 take2_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xreset2_pa reset2_mid take2_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xreset2_pb reset2 take2_b reset2_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xreset2_b_n reset2_b reset2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_b_p reset2_b reset2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT 0
xlatcha0_pass_n latcha0 take1 C0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ follows the code while take1 is high
xlatcha0_pass_p latcha0 take1_b C0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha0_inv_n latcha0_b latcha0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatcha0_inv_p latcha0_b latcha0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha0_keep_n1 latcha0_kn latcha0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum keeper, off while the latch is open
xlatcha0_keep_n2 latcha0 take1_b latcha0_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatcha0_keep_p1 latcha0_kp latcha0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha0_keep_p2 latcha0 take1 latcha0_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit0_n bit0 latcha0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_p bit0 latcha0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb0_pass_n latchb0 take2 latcha0_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the stage 1 latch while take2 is high
xlatchb0_pass_p latchb0 take2_b latcha0_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb0_inv_n latchb0_b latchb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchb0_inv_p latchb0_b latchb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb0_keep_n1 latchb0_kn latchb0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb0_keep_n2 latchb0 take2_b latchb0_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatchb0_keep_p1 latchb0_kp latchb0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb0_keep_p2 latchb0 take2 latchb0_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit0_b_n bit0_b latchb0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_b_p bit0_b latchb0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_0 plate1_0 bit0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 plate, switch RC under 10 ps
xcap1_0_0 stage1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit plate, the kit minimum is 1 um
xswitch2_0 plate2_0 bit0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 plate, PMOS to VDD
xreset1_0 plate1_0 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_0 plate2_0 reset2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_0_0 stage2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* BIT 1
xlatcha1_pass_n latcha1 take1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha1_pass_p latcha1 take1_b C1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha1_inv_n latcha1_b latcha1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatcha1_inv_p latcha1_b latcha1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha1_keep_n1 latcha1_kn latcha1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha1_keep_n2 latcha1 take1_b latcha1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatcha1_keep_p1 latcha1_kp latcha1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha1_keep_p2 latcha1 take1 latcha1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_n bit1 latcha1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_p bit1 latcha1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb1_pass_n latchb1 take2 latcha1_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb1_pass_p latchb1 take2_b latcha1_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb1_inv_n latchb1_b latchb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchb1_inv_p latchb1_b latchb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb1_keep_n1 latchb1_kn latchb1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb1_keep_n2 latchb1 take2_b latchb1_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatchb1_keep_p1 latchb1_kp latchb1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb1_keep_p2 latchb1 take2 latchb1_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit1_b_n bit1_b latchb1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_b_p bit1_b latchb1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_1 plate1_1 bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 plates, switch RC under 10 ps
xcap1_1_0 stage1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_1_1 stage1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xswitch2_1 plate2_1 bit1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2 plates, PMOS to VDD
xreset1_1 plate1_1 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_1 plate2_1 reset2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_1_0 stage2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_1_1 stage2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* BIT 2
xlatcha2_pass_n latcha2 take1 C2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha2_pass_p latcha2 take1_b C2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha2_inv_n latcha2_b latcha2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatcha2_inv_p latcha2_b latcha2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha2_keep_n1 latcha2_kn latcha2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha2_keep_n2 latcha2 take1_b latcha2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatcha2_keep_p1 latcha2_kp latcha2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha2_keep_p2 latcha2 take1 latcha2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_n bit2 latcha2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_p bit2 latcha2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb2_pass_n latchb2 take2 latcha2_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb2_pass_p latchb2 take2_b latcha2_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb2_inv_n latchb2_b latchb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchb2_inv_p latchb2_b latchb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb2_keep_n1 latchb2_kn latchb2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb2_keep_n2 latchb2 take2_b latchb2_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatchb2_keep_p1 latchb2_kp latchb2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb2_keep_p2 latchb2 take2 latchb2_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit2_b_n bit2_b latchb2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_b_p bit2_b latchb2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch1_2 plate1_2 bit2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 plates, switch RC under 10 ps
xcap1_2_0 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_2_1 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_2_2 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_2_3 stage1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xswitch2_2 plate2_2 bit2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 4 plates, PMOS to VDD
xreset1_2 plate1_2 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_2 plate2_2 reset2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_2_0 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_2_1 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_2_2 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_2_3 stage2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* BIT 3
xlatcha3_pass_n latcha3 take1 C3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha3_pass_p latcha3 take1_b C3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha3_inv_n latcha3_b latcha3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatcha3_inv_p latcha3_b latcha3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha3_keep_n1 latcha3_kn latcha3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha3_keep_n2 latcha3 take1_b latcha3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatcha3_keep_p1 latcha3_kp latcha3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha3_keep_p2 latcha3 take1 latcha3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_n bit3 latcha3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_p bit3 latcha3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlatchb3_pass_n latchb3 take2 latcha3_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb3_pass_p latchb3 take2_b latcha3_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb3_inv_n latchb3_b latchb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchb3_inv_p latchb3_b latchb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb3_keep_n1 latchb3_kn latchb3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb3_keep_n2 latchb3 take2_b latchb3_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatchb3_keep_p1 latchb3_kp latchb3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb3_keep_p2 latchb3 take2 latchb3_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit3_b_n bit3_b latchb3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_b_p bit3_b latchb3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch1_3 plate1_3 bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 plates, switch RC under 10 ps
xcap1_3_0 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_1 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_2 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_3 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_4 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_5 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_6 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_3_7 stage1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xswitch2_3 plate2_3 bit3_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 8 plates, PMOS to VDD
xreset1_3 plate1_3 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_3 plate2_3 reset2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_3_0 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_1 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_2 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_3 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_4 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_5 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_6 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_3_7 stage2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* BIT 4
xlatcha4_pass_n latcha4 take1 C4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha4_pass_p latcha4 take1_b C4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha4_inv_n latcha4_b latcha4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatcha4_inv_p latcha4_b latcha4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatcha4_keep_n1 latcha4_kn latcha4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha4_keep_n2 latcha4 take1_b latcha4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatcha4_keep_p1 latcha4_kp latcha4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatcha4_keep_p2 latcha4 take1 latcha4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_n bit4 latcha4_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbit4_p bit4 latcha4_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xlatchb4_pass_n latchb4 take2 latcha4_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb4_pass_p latchb4 take2_b latcha4_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb4_inv_n latchb4_b latchb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchb4_inv_p latchb4_b latchb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchb4_keep_n1 latchb4_kn latchb4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb4_keep_n2 latchb4 take2_b latchb4_kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xlatchb4_keep_p1 latchb4_kp latchb4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xlatchb4_keep_p2 latchb4 take2 latchb4_kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xbit4_b_n bit4_b latchb4_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbit4_b_p bit4_b latchb4_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xswitch1_4 plate1_4 bit4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 plates, switch RC under 10 ps
xcap1_4_0 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_1 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_2 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_3 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_4 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_5 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_6 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_7 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_8 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_9 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_10 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_11 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_12 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_13 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_14 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap1_4_15 stage1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xswitch2_4 plate2_4 bit4_b VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 16 plates, PMOS to VDD
xreset1_4 plate1_4 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2_4 plate2_4 reset2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_4_0 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_1 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_2 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_3 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_4 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_5 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_6 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_7 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_8 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_9 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_10 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_11 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_12 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_13 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_14 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
xcap2_4_15 stage2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

.ends fine
