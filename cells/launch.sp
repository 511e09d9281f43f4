* LAUNCH CORE
* Shared by the launch and by its freeze twin, so both ends of the forward run pass the same gates.
* LATCH is the FIRED latch output and DRIVE_IN the output driver's input. The launch puts its copy of
* the capture gates between them and the twin joins them.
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

* LAUNCH
.subckt launch FBB WIN HOLD OUT FIRED VDD VSS

* GROUP GATE COPY
* The hold path reaches the selected unit through its group's pass gate in line16, and the MUX path
* does not. The launch edge passes the same pass gate into a node loaded like the group's even clock.
* The gates are tied to the rails because the launch has no VREG pin, so the n device sees 0.2 V more
* drive than line16's decoder gives it.
xgate_n gated VDD FBB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of line16's pass gate
xgate_p gated VSS FBB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the rising edge
xgate_clamp gated VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the group's clamp, off
xgate_c gated VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 35 um strap over four units
* the group's other even unit, entry off, with its falling-edge device on into its own node
xgate_n2 other_n VDD gated VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.1233 as=0.2465 pd=1.14 ps=2.28
xgate_n1 VSS VSS other_n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89
xgate_pn VSS VDD other_n VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgate_p2 VDD VDD gated VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58

* ENTRY COPY
* The hold path enters the line through a unit's entry gates before it reaches A0, and the MUX path
* does not. The launch edge passes the same gates into a node loaded like A0, so the entry delay
* appears on both sides of the forward run and drops out at every corner.
xent_n2 ent_n VDD gated VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.1233 as=0.2465 pd=1.14 ps=2.28 $ copy of the unit's entry, gates tied on
xent_n1 entry VDD ent_n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89
xent_pn entry VSS ent_n VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xent_p2 ent_p VSS gated VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58
xent_p1 entry VSS ent_p VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.1015 pd=1.98 ps=0.99
xent_np entry VDD ent_p VSS sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
* A0 carries a unit's data gates and drains, its node plate, the SUM input and the launch drains
xent_fn VSS entry VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ forward data gates of unit 0
xent_fp VDD entry VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xent_bn entry VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ backward data drains of unit 0, off
xent_bp entry VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xent_c entry VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the unit's node plate

* SUM COPY
* The hold path sets SUM after A0 and the MUX path does not. The copy's NAND is A0's SUM load, and its
* driver feeds a node loaded like Q. It sits ahead of the WIN check, so the core sees the launch at a
* Q-like node as the freeze twin sees the closing ICLK rise at its MUX copy, and the window closes
* where the run reaches zero.
xsum_na sum_b entry sum_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ copy of the SUM set NAND
xsum_nb sum_m VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
xsum_pa sum_b entry VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_pb sum_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_p sumq sum_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the set driver
xsum_n sumq sum_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the reset driver, restores the node
xsumq_c sumq VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ Q route
xsumq_fn VSS sumq VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ fine input
xsumq_fp VDD sumq VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsumq_mp sumq VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ MUX driver drain, off
xsumq_wn VSS sumq VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches the WIN gate on the twin's MUX copy
xsumq_wp VDD sumq VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

xcore sumq WIN HOLD latched delayed OUT FIRED VDD VSS launch_core

* CAPTURE BUFFER COPY
* The freeze reaches the forward enables through the capture's two HOLD stages. A quarter-size copy
* at the same fanout delays the launch alike.
xcap_n1 cap_b latched VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hold_b at 1/4
xcap_p1 cap_b latched VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap_dn VSS cap_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hold_f gates at 1/4
xcap_dp VDD cap_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap_n2 delayed cap_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FE driver at 1/4
xcap_p2 delayed cap_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_c delayed VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ FE line at 1/4, about 40 fF

.ends launch
