lemur-strobe capture: rise line, capture, launch and divider through five acquisitions and a count load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp
.include ../cells/capture.sp
.include ../cells/launch.sp
.include ../cells/div.sp

.options method=trap klu
.param period=1.25n
.param edge=80p
* the line rail stands in for the regulator output
.param vline='vdd-0.2'
* Each case sets the clock period, the FBB rise after a CLK rise, whether FBB runs, and the
* times of the request and of the count load.
.param fbb_phase=0.75n
.param fbb_on=1
.param load_at=40n
.param request_at=2.2n

* SUPPLIES
vsupply supply 0 {vdd}
vrail rail 0 {vline}

* CLOCKS
* ICLK rises at 0.3 ns + k*period. FBB runs at the same period, as it does in the loop.
vclk clk 0 pulse(0 {vdd} {0.3n-edge/2} {edge} {edge} {period/2-edge} {period})
vclkb clkb 0 pulse({vdd} 0 {0.3n-edge/2} {edge} {edge} {period/2-edge} {period})
vfbb fbb_src 0 pulse(0 {vdd*fbb_on} {0.3n+fbb_phase-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk in 40
rclkb clkb inb 40
rfbb fbb_src fbb 40

* RESET, REQUEST AND LOAD
* RSTN rises in a CLK low phase and ACQREQ half a cycle later. The divider raises SEL and HOLD at
* the next CLK fall with FWD high and drops HOLD 2.5 cycles later.
vrstn rstn_src 0 pwl(0 0 {0.3n+0.75*period} 0 {0.3n+0.75*period+edge} {vdd})
vacq acq_src 0 pwl(0 0 {request_at} 0 {request_at+edge} {vdd} {request_at+2*period} {vdd} {request_at+2*period+edge} 0)
vld ld_src 0 pwl(0 0 {load_at} 0 {load_at+edge} {vdd} {load_at+1.5n} {vdd} {load_at+1.5n+edge} 0)
vtd_high td_high 0 {vdd}
vtd_low td_low 0 0
rrstn rstn_src rstn 100
racq acq_src acqreq 100
rld ld_src ld 40

* DEVICES UNDER TEST
xline a0 a32 fe feb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ in inb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 rail 0 line
* bit 0 reads the launch latch, as in the loop
xcapture fired s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ a32 hold ld td_high td_high td_high td_high td_high td_high td_high td_high td_high td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low td_low
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ ovf fe feb supply 0 capture
xlaunch fbb win hold a0 fired supply 0 launch
xdiv in inb rstn acqreq fwd bwd lclk sel hold win supply 0 div

* LOADS
* A0 carries one SUM input (an inverter and a NAND input, about 3 fF).
xsum_n1 sum_1 a0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_p1 sum_1 a0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_n2 sum_2 a0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsum_p2 sum_2 a0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SUM also takes HOLD (three gates, about 5 fF) and SEL (two gates), and the logic takes LCLK.
xsum_hold_n sum_3 hold 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsum_hold_p sum_3 hold supply supply sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsum_sel_n sum_4 sel 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsum_sel_p sum_4 sel supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlogic_n logic_1 lclk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlogic_p logic_1 lclk supply supply sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Each T and TB also drives the fall line: the gates of its entry and of one backward enable.
xfall_t0_n 0 t0 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t0_p rail t0 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb0_n 0 tb0 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb0_p rail tb0 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t1_n 0 t1 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t1_p rail t1 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb1_n 0 tb1 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb1_p rail tb1 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t2_n 0 t2 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t2_p rail t2 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb2_n 0 tb2 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb2_p rail tb2 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t3_n 0 t3 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t3_p rail t3 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb3_n 0 tb3 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb3_p rail tb3 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t4_n 0 t4 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t4_p rail t4 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb4_n 0 tb4 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb4_p rail tb4 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t5_n 0 t5 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t5_p rail t5 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb5_n 0 tb5 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb5_p rail tb5 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t6_n 0 t6 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t6_p rail t6 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb6_n 0 tb6 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb6_p rail tb6 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t7_n 0 t7 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t7_p rail t7 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb7_n 0 tb7 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb7_p rail tb7 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t8_n 0 t8 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t8_p rail t8 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb8_n 0 tb8 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb8_p rail tb8 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t9_n 0 t9 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t9_p rail t9 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb9_n 0 tb9 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb9_p rail tb9 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t10_n 0 t10 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t10_p rail t10 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb10_n 0 tb10 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb10_p rail tb10 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t11_n 0 t11 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t11_p rail t11 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb11_n 0 tb11 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb11_p rail tb11 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t12_n 0 t12 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t12_p rail t12 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb12_n 0 tb12 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb12_p rail tb12 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t13_n 0 t13 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t13_p rail t13 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb13_n 0 tb13 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb13_p rail tb13 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t14_n 0 t14 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t14_p rail t14 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb14_n 0 tb14 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb14_p rail tb14 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t15_n 0 t15 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t15_p rail t15 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb15_n 0 tb15 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb15_p rail tb15 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t16_n 0 t16 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t16_p rail t16 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb16_n 0 tb16 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb16_p rail tb16 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t17_n 0 t17 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t17_p rail t17 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb17_n 0 tb17 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb17_p rail tb17 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t18_n 0 t18 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t18_p rail t18 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb18_n 0 tb18 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb18_p rail tb18 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t19_n 0 t19 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t19_p rail t19 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb19_n 0 tb19 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb19_p rail tb19 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t20_n 0 t20 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t20_p rail t20 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb20_n 0 tb20 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb20_p rail tb20 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t21_n 0 t21 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t21_p rail t21 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb21_n 0 tb21 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb21_p rail tb21 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t22_n 0 t22 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t22_p rail t22 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb22_n 0 tb22 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb22_p rail tb22 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t23_n 0 t23 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t23_p rail t23 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb23_n 0 tb23 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb23_p rail tb23 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t24_n 0 t24 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t24_p rail t24 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb24_n 0 tb24 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb24_p rail tb24 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t25_n 0 t25 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t25_p rail t25 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb25_n 0 tb25 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb25_p rail tb25 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t26_n 0 t26 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t26_p rail t26 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb26_n 0 tb26 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb26_p rail tb26 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t27_n 0 t27 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t27_p rail t27 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb27_n 0 tb27 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb27_p rail tb27 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t28_n 0 t28 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t28_p rail t28 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb28_n 0 tb28 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb28_p rail tb28 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t29_n 0 t29 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t29_p rail t29 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb29_n 0 tb29 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb29_p rail tb29 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t30_n 0 t30 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t30_p rail t30 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb30_n 0 tb30 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb30_p rail tb30 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98
xfall_t31_n 0 t31 0 0 sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xfall_t31_p rail t31 rail rail sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xfall_tb31_n 0 tb31 0 0 sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xfall_tb31_p rail tb31 rail rail sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.958 as=2.958 pd=20.98 ps=20.98

* START STATE
* The capture starts empty.
.nodeset v(xcapture.x_0)=0 v(xcapture.x_1)=0 v(xcapture.x_2)=0 v(xcapture.x_3)=0 v(xcapture.x_4)=0 v(xcapture.x_5)=0 v(xcapture.x_6)=0 v(xcapture.x_7)=0 v(xcapture.x_8)=0 v(xcapture.x_9)=0 v(xcapture.x_10)=0 v(xcapture.x_11)=0 v(xcapture.x_12)=0 v(xcapture.x_13)=0 v(xcapture.x_14)=0 v(xcapture.x_15)=0 v(xcapture.x_16)=0 v(xcapture.x_17)=0 v(xcapture.x_18)=0 v(xcapture.x_19)=0 v(xcapture.x_20)=0 v(xcapture.x_21)=0 v(xcapture.x_22)=0 v(xcapture.x_23)=0 v(xcapture.x_24)=0 v(xcapture.x_25)=0 v(xcapture.x_26)=0 v(xcapture.x_27)=0 v(xcapture.x_28)=0 v(xcapture.x_29)=0 v(xcapture.x_30)=0 v(xcapture.x_31)=0 v(xcapture.x_32)=0
* the launch latch starts set, as a previous acquisition leaves it
.ic v(xlaunch.latch)={vdd} v(xlaunch.keep)=0

* DECODE
* Bench-only readers: the count is the number of T above half supply, and every bubble in the
* thermometer or T and TB on the same side adds one to errors.
bcount count 0 v=u(v(t0)-v(supply)/2)+u(v(t1)-v(supply)/2)+u(v(t2)-v(supply)/2)+u(v(t3)-v(supply)/2)+u(v(t4)-v(supply)/2)+u(v(t5)-v(supply)/2)+u(v(t6)-v(supply)/2)+u(v(t7)-v(supply)/2)+u(v(t8)-v(supply)/2)+u(v(t9)-v(supply)/2)+u(v(t10)-v(supply)/2)+u(v(t11)-v(supply)/2)+u(v(t12)-v(supply)/2)+u(v(t13)-v(supply)/2)+u(v(t14)-v(supply)/2)+u(v(t15)-v(supply)/2)+u(v(t16)-v(supply)/2)+u(v(t17)-v(supply)/2)+u(v(t18)-v(supply)/2)+u(v(t19)-v(supply)/2)+u(v(t20)-v(supply)/2)+u(v(t21)-v(supply)/2)+u(v(t22)-v(supply)/2)+u(v(t23)-v(supply)/2)+u(v(t24)-v(supply)/2)+u(v(t25)-v(supply)/2)+u(v(t26)-v(supply)/2)+u(v(t27)-v(supply)/2)+u(v(t28)-v(supply)/2)+u(v(t29)-v(supply)/2)+u(v(t30)-v(supply)/2)+u(v(t31)-v(supply)/2)
berrors errors 0 v=u(v(t0)-v(supply)/2)*u(v(tb0)-v(supply)/2)+u(v(supply)/2-v(t0))*u(v(supply)/2-v(tb0))+u(v(t1)-v(supply)/2)*u(v(tb1)-v(supply)/2)+u(v(supply)/2-v(t1))*u(v(supply)/2-v(tb1))+u(v(t1)-v(supply)/2)*u(v(supply)/2-v(t0))+u(v(t2)-v(supply)/2)*u(v(tb2)-v(supply)/2)+u(v(supply)/2-v(t2))*u(v(supply)/2-v(tb2))+u(v(t2)-v(supply)/2)*u(v(supply)/2-v(t1))+u(v(t3)-v(supply)/2)*u(v(tb3)-v(supply)/2)+u(v(supply)/2-v(t3))*u(v(supply)/2-v(tb3))+u(v(t3)-v(supply)/2)*u(v(supply)/2-v(t2))+u(v(t4)-v(supply)/2)*u(v(tb4)-v(supply)/2)+u(v(supply)/2-v(t4))*u(v(supply)/2-v(tb4))+u(v(t4)-v(supply)/2)*u(v(supply)/2-v(t3))+u(v(t5)-v(supply)/2)*u(v(tb5)-v(supply)/2)+u(v(supply)/2-v(t5))*u(v(supply)/2-v(tb5))+u(v(t5)-v(supply)/2)*u(v(supply)/2-v(t4))+u(v(t6)-v(supply)/2)*u(v(tb6)-v(supply)/2)+u(v(supply)/2-v(t6))*u(v(supply)/2-v(tb6))+u(v(t6)-v(supply)/2)*u(v(supply)/2-v(t5))+u(v(t7)-v(supply)/2)*u(v(tb7)-v(supply)/2)+u(v(supply)/2-v(t7))*u(v(supply)/2-v(tb7))+u(v(t7)-v(supply)/2)*u(v(supply)/2-v(t6))+u(v(t8)-v(supply)/2)*u(v(tb8)-v(supply)/2)+u(v(supply)/2-v(t8))*u(v(supply)/2-v(tb8))+u(v(t8)-v(supply)/2)*u(v(supply)/2-v(t7))+u(v(t9)-v(supply)/2)*u(v(tb9)-v(supply)/2)+u(v(supply)/2-v(t9))*u(v(supply)/2-v(tb9))+u(v(t9)-v(supply)/2)*u(v(supply)/2-v(t8))+u(v(t10)-v(supply)/2)*u(v(tb10)-v(supply)/2)+u(v(supply)/2-v(t10))*u(v(supply)/2-v(tb10))+u(v(t10)-v(supply)/2)*u(v(supply)/2-v(t9))+u(v(t11)-v(supply)/2)*u(v(tb11)-v(supply)/2)+u(v(supply)/2-v(t11))*u(v(supply)/2-v(tb11))+u(v(t11)-v(supply)/2)*u(v(supply)/2-v(t10))+u(v(t12)-v(supply)/2)*u(v(tb12)-v(supply)/2)+u(v(supply)/2-v(t12))*u(v(supply)/2-v(tb12))+u(v(t12)-v(supply)/2)*u(v(supply)/2-v(t11))+u(v(t13)-v(supply)/2)*u(v(tb13)-v(supply)/2)+u(v(supply)/2-v(t13))*u(v(supply)/2-v(tb13))+u(v(t13)-v(supply)/2)*u(v(supply)/2-v(t12))+u(v(t14)-v(supply)/2)*u(v(tb14)-v(supply)/2)+u(v(supply)/2-v(t14))*u(v(supply)/2-v(tb14))+u(v(t14)-v(supply)/2)*u(v(supply)/2-v(t13))+u(v(t15)-v(supply)/2)*u(v(tb15)-v(supply)/2)+u(v(supply)/2-v(t15))*u(v(supply)/2-v(tb15))+u(v(t15)-v(supply)/2)*u(v(supply)/2-v(t14))+u(v(t16)-v(supply)/2)*u(v(tb16)-v(supply)/2)+u(v(supply)/2-v(t16))*u(v(supply)/2-v(tb16))+u(v(t16)-v(supply)/2)*u(v(supply)/2-v(t15))+u(v(t17)-v(supply)/2)*u(v(tb17)-v(supply)/2)+u(v(supply)/2-v(t17))*u(v(supply)/2-v(tb17))+u(v(t17)-v(supply)/2)*u(v(supply)/2-v(t16))+u(v(t18)-v(supply)/2)*u(v(tb18)-v(supply)/2)+u(v(supply)/2-v(t18))*u(v(supply)/2-v(tb18))+u(v(t18)-v(supply)/2)*u(v(supply)/2-v(t17))+u(v(t19)-v(supply)/2)*u(v(tb19)-v(supply)/2)+u(v(supply)/2-v(t19))*u(v(supply)/2-v(tb19))+u(v(t19)-v(supply)/2)*u(v(supply)/2-v(t18))+u(v(t20)-v(supply)/2)*u(v(tb20)-v(supply)/2)+u(v(supply)/2-v(t20))*u(v(supply)/2-v(tb20))+u(v(t20)-v(supply)/2)*u(v(supply)/2-v(t19))+u(v(t21)-v(supply)/2)*u(v(tb21)-v(supply)/2)+u(v(supply)/2-v(t21))*u(v(supply)/2-v(tb21))+u(v(t21)-v(supply)/2)*u(v(supply)/2-v(t20))+u(v(t22)-v(supply)/2)*u(v(tb22)-v(supply)/2)+u(v(supply)/2-v(t22))*u(v(supply)/2-v(tb22))+u(v(t22)-v(supply)/2)*u(v(supply)/2-v(t21))+u(v(t23)-v(supply)/2)*u(v(tb23)-v(supply)/2)+u(v(supply)/2-v(t23))*u(v(supply)/2-v(tb23))+u(v(t23)-v(supply)/2)*u(v(supply)/2-v(t22))+u(v(t24)-v(supply)/2)*u(v(tb24)-v(supply)/2)+u(v(supply)/2-v(t24))*u(v(supply)/2-v(tb24))+u(v(t24)-v(supply)/2)*u(v(supply)/2-v(t23))+u(v(t25)-v(supply)/2)*u(v(tb25)-v(supply)/2)+u(v(supply)/2-v(t25))*u(v(supply)/2-v(tb25))+u(v(t25)-v(supply)/2)*u(v(supply)/2-v(t24))+u(v(t26)-v(supply)/2)*u(v(tb26)-v(supply)/2)+u(v(supply)/2-v(t26))*u(v(supply)/2-v(tb26))+u(v(t26)-v(supply)/2)*u(v(supply)/2-v(t25))+u(v(t27)-v(supply)/2)*u(v(tb27)-v(supply)/2)+u(v(supply)/2-v(t27))*u(v(supply)/2-v(tb27))+u(v(t27)-v(supply)/2)*u(v(supply)/2-v(t26))+u(v(t28)-v(supply)/2)*u(v(tb28)-v(supply)/2)+u(v(supply)/2-v(t28))*u(v(supply)/2-v(tb28))+u(v(t28)-v(supply)/2)*u(v(supply)/2-v(t27))+u(v(t29)-v(supply)/2)*u(v(tb29)-v(supply)/2)+u(v(supply)/2-v(t29))*u(v(supply)/2-v(tb29))+u(v(t29)-v(supply)/2)*u(v(supply)/2-v(t28))+u(v(t30)-v(supply)/2)*u(v(tb30)-v(supply)/2)+u(v(supply)/2-v(t30))*u(v(supply)/2-v(tb30))+u(v(t30)-v(supply)/2)*u(v(supply)/2-v(t29))+u(v(t31)-v(supply)/2)*u(v(tb31)-v(supply)/2)+u(v(supply)/2-v(t31))*u(v(supply)/2-v(tb31))+u(v(t31)-v(supply)/2)*u(v(supply)/2-v(t30))
rcount count 0 1meg
rerrors errors 0 1meg

.tran 20p 11n 0 20p

.control

* CASE A
* FBB rises 0.7 ns before the CLK rise that closes the window: a few units at every corner.
alterparam fbb_phase=0.55n
reset
run
let half = v(supply)[0] / 2
let half_line = v(rail)[0] / 2
meas tran hold_rise_a when v(hold)=$&half rise=1
meas tran hold_fall_a when v(hold)=$&half fall=1 td=$&hold_rise_a
meas tran win_fall_a when v(win)=$&half fall=1 td=$&hold_rise_a
let look = hold_fall_a - 0.5n
meas tran close_a when v(in)=$&half rise=1 td=$&look
meas tran freeze_a when v(fe)=$&half fall=1 td=$&hold_rise_a
meas tran fired_a when v(fired)=$&half rise=1 td=$&hold_rise_a
let look = fired_a - 1.1n
meas tran fbb_a when v(fbb)=$&half rise=1 td=$&look
meas tran fbbd_a when v(xlaunch.fbbd)=$&half rise=1 td=$&look
meas tran launch_a when v(a0)=$&half_line fall=1 td=$&look
meas tran set_a when v(t0)=$&half rise=1 td=$&hold_fall_a
meas tran first_a when v(a0)=$&half_line rise=1 td=$&hold_fall_a
let look = hold_fall_a + 1.5n
meas tran bits_a find v(count) at=$&look
meas tran err_a find v(errors) at=$&look
let count_a = bits_a - 1
let last_a = 0
* last node passed: odd nodes rise and even nodes fall as the launch edge goes by
if count_a > 0
  let par = count_a - 2 * floor(count_a / 2)
  if count_a < 16
    set node = xline.xfirst.a$&count_a
  else
    let k = count_a - 16
    set node = xline.xsecond.a$&k
    if count_a = 16
      set node = xline.a16
    end
  end
  if par > 0.5
    meas tran last_a when v($node)=$&half_line rise=1 td=$&launch_a
  else
    meas tran last_a when v($node)=$&half_line fall=1 td=$&launch_a
  end
end

* kept for the figures, since every run starts a new plot
set hold_fall_a = "$&hold_fall_a"
set win_fall_a = "$&win_fall_a"
set close_a = "$&close_a"
set freeze_a = "$&freeze_a"
set fbb_a = "$&fbb_a"
set fbbd_a = "$&fbbd_a"
set launch_a = "$&launch_a"
set set_a = "$&set_a"
set first_a = "$&first_a"
set bits_a = "$&bits_a"
set err_a = "$&err_a"
set last_a = "$&last_a"
set count_a = "$&count_a"

* CASE C
* FBB rises 30 ps before the closing CLK rise and is accepted at the end of the window. The
* launch edge reaches A0 only after the freeze, so the count is 0 through the launch latch.
alterparam fbb_phase=-0.03n
reset
tran 20p 11n 0 20p
let half = v(supply)[0] / 2
let half_line = v(rail)[0] / 2
meas tran hold_rise_c when v(hold)=$&half rise=1
meas tran hold_fall_c when v(hold)=$&half fall=1 td=$&hold_rise_c
meas tran win_fall_c when v(win)=$&half fall=1 td=$&hold_rise_c
meas tran chain_c when v(xcapture.chain_en)=$&half fall=1 td=$&hold_fall_c
meas tran fired_c when v(fired)=$&half rise=1 td=$&hold_rise_c
let look = fired_c - 1.1n
meas tran fbbd_c when v(xlaunch.fbbd)=$&half rise=1 td=$&look
let look = hold_fall_c + 1.5n
meas tran bits_c find v(count) at=$&look
meas tran err_c find v(errors) at=$&look

set win_fall_c = "$&win_fall_c"
set chain_c = "$&chain_c"
set fired_c = "$&fired_c"
set fbbd_c = "$&fbbd_c"
set bits_c = "$&bits_c"
set err_c = "$&err_c"

* CASE D
* A count of 8 is loaded before the acquisition and must be held, then cleared by HOLD. FBB
* stays low, so the acquisition ends without a launch.
alterparam fbb_on=0
alterparam load_at=1n
alterparam request_at=4.5n
reset
tran 20p 12n 0 20p
let half = v(supply)[0] / 2
let half_line = v(rail)[0] / 2
meas tran bits_f find v(count) at=4n
meas tran err_f find v(errors) at=4n
meas tran hold_rise_d when v(hold)=$&half rise=1
meas tran hold_fall_d when v(hold)=$&half fall=1 td=$&hold_rise_d
let look = hold_fall_d + 1.5n
meas tran bits_d find v(count) at=$&look
meas tran err_d find v(errors) at=$&look

set bits_f = "$&bits_f"
set err_f = "$&err_f"
set bits_d = "$&bits_d"
set err_d = "$&err_d"

* CASE B
* 533 MHz with FBB accepted as the window opens: many units at every corner
alterparam period=1.876n
alterparam fbb_phase=0.08n
alterparam fbb_on=1
alterparam load_at=60n
alterparam request_at=2.7n
reset
tran 20p 16n 0 20p
let half = v(supply)[0] / 2
let half_line = v(rail)[0] / 2
meas tran hold_rise_b when v(hold)=$&half rise=1
meas tran hold_fall_b when v(hold)=$&half fall=1 td=$&hold_rise_b
meas tran fired_b when v(fired)=$&half rise=1 td=$&hold_rise_b
let look = fired_b - 1.1n
meas tran launch_b when v(a0)=$&half_line fall=1 td=$&look
meas tran node1_b when v(xline.xfirst.a1)=$&half_line rise=1 td=$&launch_b
meas tran first_b when v(a0)=$&half_line rise=1 td=$&hold_fall_b
let look = hold_fall_b + 2n
meas tran bits_b find v(count) at=$&look
meas tran err_b find v(errors) at=$&look
meas tran ovf_b find v(ovf) at=$&look
let count_b = bits_b - 1
let last_b = 0
* last node passed: odd nodes rise and even nodes fall as the launch edge goes by
if count_b > 0
  let par = count_b - 2 * floor(count_b / 2)
  if count_b < 16
    set node = xline.xfirst.a$&count_b
  else
    let k = count_b - 16
    set node = xline.xsecond.a$&k
    if count_b = 16
      set node = xline.a16
    end
  end
  if par > 0.5
    meas tran last_b when v($node)=$&half_line rise=1 td=$&launch_b
  else
    meas tran last_b when v($node)=$&half_line fall=1 td=$&launch_b
  end
end

set hold_fall_b = "$&hold_fall_b"
set node1_b = "$&node1_b"
set first_b = "$&first_b"
set bits_b = "$&bits_b"
set err_b = "$&err_b"
set ovf_b = "$&ovf_b"
set last_b = "$&last_b"
set count_b = "$&count_b"

* CASE E
* 7 ns clock with FBB accepted as the window opens, so the edge passes A32 before the freeze.
* The divider's dynamic flops hold for 3.5 ns here, which they do at ss_hot.
alterparam period=7n
alterparam request_at=9n
alterparam load_at=90n
reset
tran 20p 39n 0 50p
let half = v(supply)[0] / 2
let half_line = v(rail)[0] / 2
meas tran hold_rise_e when v(hold)=$&half rise=1
meas tran hold_fall_e when v(hold)=$&half fall=1 td=$&hold_rise_e
let look = hold_fall_e + 1.5n
meas tran bits_e find v(count) at=$&look
meas tran err_e find v(errors) at=$&look
meas tran ovf_e find v(ovf) at=$&look

set bits_e = "$&bits_e"
set err_e = "$&err_e"
set ovf_e = "$&ovf_e"

* FIGURES
* The capture freezes each run after the last node counted has crossed and before the next one
* would have, one unit step later. The overlap of cases A and B bounds the sampling instant.
let capture_nolaunch = $bits_d - 1
let capture_a = $count_a
let capture_b = $count_b
let capture_c = $bits_c - 1
let capture_e = $bits_e - 1
let capture_load = $bits_f - 1
let overflow_b = floor($ovf_b / v(supply)[0] + 0.5)
let overflow_e = floor($ovf_e / v(supply)[0] + 0.5)
let capture_errors = $err_a + $err_b + $err_c + $err_d + $err_e + $err_f
let unit_step = ($last_b - $node1_b) / ($count_b - 1)
let low_a = $last_a - $hold_fall_a
let low_b = $last_b - $hold_fall_b
let low = (low_a + low_b + abs(low_a - low_b)) / 2
let high = (low_a + low_b - abs(low_a - low_b)) / 2 + unit_step
let capture_offset_ps = 1e12 * (low + high) / 2
let capture_offset_span_ps = 1e12 * (high - low)
let freeze_ps = 1e12 * ($freeze_a - $hold_fall_a)
let capture_set_ps = 1e12 * ($set_a - $hold_fall_a)
let hold_lag_ps = 1e12 * ($hold_fall_a - $close_a)
let win_lag_ps = 1e12 * ($win_fall_a - $close_a)
let launch_ps = 1e12 * ($launch_a - $fbb_a)
let launch_accept_ps = 1e12 * ($fbbd_a - $fbb_a)
let window_margin_c_ps = 1e12 * ($win_fall_c - $fbbd_c)
let fired_margin_c_ps = 1e12 * ($chain_c - $fired_c)
let held_first_a_ps = 1e12 * ($first_a - $hold_fall_a)
let held_first_b_ps = 1e12 * ($first_b - $hold_fall_b)
let unit_step_ps = 1e12 * unit_step
print capture_nolaunch capture_a capture_b capture_c capture_e capture_load overflow_b overflow_e capture_errors
print capture_offset_ps capture_offset_span_ps freeze_ps capture_set_ps hold_lag_ps win_lag_ps unit_step_ps
print launch_ps launch_accept_ps window_margin_c_ps fired_margin_c_ps held_first_a_ps held_first_b_ps
quit
.endc

.end
