.subckt sum SETIN RSTIN ICLK SEL HOLD Q VDD VSS

* SET EDGE TO PULSE
* SETIN drives 2.1 um of gate here, and RSTIN the same on the reset side, so both line ends are loaded alike.
xset_inv1_n set_d1 SETIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, input load
xset_inv1_p set_d1 SETIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_inv2_n set_d2 set_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets pulse width
xset_inv2_p set_d2 set_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_nor_na set_open set_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulse end, minimum
xset_nor_nb set_open HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_nor_pa set_nor_mid HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; series pair, re-arm is not timed
xset_nor_pb set_open set_d2 set_nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xset_nand_na set_pulse_b SETIN set_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; input side kept narrow for the line end
xset_nand_nb set_nand_mid set_open VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 ; wide lower device speeds the pulse at no input cost
xset_nand_pa set_pulse_b SETIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restore only
xset_nand_pb set_pulse_b set_open VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET EDGE TO PULSE
* The reset pulse must be active high to pull Q down in one gate, so it comes from a NOR behind the
* input inverter, which is also the first delay stage. HOLD blocks it through the pulse-end NAND.
xrst_inv1_n rst_d1 RSTIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low trip point, so the reset delay tracks the set NAND over corners
xrst_inv1_p rst_d1 RSTIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; brings RSTIN to the 2.1 um of gate that SETIN drives
xrst_inv2_n rst_d2 rst_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets pulse width
xrst_inv2_p rst_d2 rst_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_inv3_n rst_d3 rst_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_inv3_p rst_d3 rst_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_inv_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_inv_p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_nand_na rst_close rst_d3 rst_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; pulse end, dual of the set NOR
xrst_nand_nb rst_nand_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrst_nand_pa rst_close rst_d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_nand_pb rst_close hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_nor_pa rst_nor_mid rst_close VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=2.26 ps=3.94 ; already on when the edge arrives
xrst_nor_pb rst_pulse rst_d1 rst_nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.232 pd=3.78 ps=2.152 ; trims the reset delay to the set delay
xrst_nor_na rst_pulse rst_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restore only
xrst_nor_nb rst_pulse rst_close VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DRIVERS
xset_drive Q set_pulse_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; set edge, one gate from its pulse
xrst_drive Q rst_pulse VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, so Q falls about as slowly as it rises

* ACQUISITION MUX
xmux_nand_na mux_b ICLK mux_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; light load on ICLK
xmux_nand_nb mux_nand_mid SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xmux_nand_pa mux_b ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux_nand_pb mux_b SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux_drive_p Q mux_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; mux delay near the set delay
xmux_drive_n Q mux_b mux_low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xmux_sel_n mux_low SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 ; SEL or HOLD enables the pull-down
xmux_hold_n mux_low HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* KEEPER
xkeep_sense_n q_keep Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light on Q
xkeep_sense_p q_keep Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_hold_n Q q_keep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, loses to every driver
xkeep_hold_p Q q_keep VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
xwire_q Q VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; Q route to fine, about 2.5 fF

.ends sum
