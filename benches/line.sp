lemur-strobe rise line: hold-mode delay at several counts and a forward run, 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp

.options method=trap klu
.param period=1.25n
.param edge=80p
.param start=1n
* the line rail stands in for the regulator output
.param vline='vdd-0.2'
* each run sets the count, or a forward run with fwd=1
.param count=31
.param fwd=1

* SUPPLIES
vsupply supply 0 {vdd}
vrail rail 0 {vline}

* CLOCKS
* Six ICLK cycles through 40 ohm from start, ending low. Each measure takes the last edge of ICLK and
* of the line, so a first pulse lost while the line leaves its static state cannot shift the pairing.
vclk clk 0 pwl(0 0 {start+0*period-edge/2} 0 {start+0*period+edge/2} {vdd} {start+0*period+period/2-edge/2} {vdd} {start+0*period+period/2+edge/2} 0 {start+1*period-edge/2} 0 {start+1*period+edge/2} {vdd} {start+1*period+period/2-edge/2} {vdd} {start+1*period+period/2+edge/2} 0 {start+2*period-edge/2} 0 {start+2*period+edge/2} {vdd} {start+2*period+period/2-edge/2} {vdd} {start+2*period+period/2+edge/2} 0 {start+3*period-edge/2} 0 {start+3*period+edge/2} {vdd} {start+3*period+period/2-edge/2} {vdd} {start+3*period+period/2+edge/2} 0 {start+4*period-edge/2} 0 {start+4*period+edge/2} {vdd} {start+4*period+period/2-edge/2} {vdd} {start+4*period+period/2+edge/2} 0 {start+5*period-edge/2} 0 {start+5*period+edge/2} {vdd} {start+5*period+period/2-edge/2} {vdd} {start+5*period+period/2+edge/2} 0)
vclkb clkb 0 pwl(0 {vdd} {start+0*period-edge/2} {vdd} {start+0*period+edge/2} 0 {start+0*period+period/2-edge/2} 0 {start+0*period+period/2+edge/2} {vdd} {start+1*period-edge/2} {vdd} {start+1*period+edge/2} 0 {start+1*period+period/2-edge/2} 0 {start+1*period+period/2+edge/2} {vdd} {start+2*period-edge/2} {vdd} {start+2*period+edge/2} 0 {start+2*period+period/2-edge/2} 0 {start+2*period+period/2+edge/2} {vdd} {start+3*period-edge/2} {vdd} {start+3*period+edge/2} 0 {start+3*period+period/2-edge/2} 0 {start+3*period+period/2+edge/2} {vdd} {start+4*period-edge/2} {vdd} {start+4*period+edge/2} 0 {start+4*period+period/2-edge/2} 0 {start+4*period+period/2+edge/2} {vdd} {start+5*period-edge/2} {vdd} {start+5*period+edge/2} 0 {start+5*period+period/2-edge/2} 0 {start+5*period+period/2+edge/2} {vdd})
rclk clk in 40
rclkb clkb inb 40

* COUNT AND DIRECTION
vfe fe 0 {vdd*fwd}
vfeb feb 0 {vdd*(1-fwd)}
vt0 t0 0 {vdd*(0<=count)*(1-fwd)}
vtb0 tb0 0 {vdd*(1-(0<=count)*(1-fwd))}
vt1 t1 0 {vdd*(1<=count)*(1-fwd)}
vtb1 tb1 0 {vdd*(1-(1<=count)*(1-fwd))}
vt2 t2 0 {vdd*(2<=count)*(1-fwd)}
vtb2 tb2 0 {vdd*(1-(2<=count)*(1-fwd))}
vt3 t3 0 {vdd*(3<=count)*(1-fwd)}
vtb3 tb3 0 {vdd*(1-(3<=count)*(1-fwd))}
vt4 t4 0 {vdd*(4<=count)*(1-fwd)}
vtb4 tb4 0 {vdd*(1-(4<=count)*(1-fwd))}
vt5 t5 0 {vdd*(5<=count)*(1-fwd)}
vtb5 tb5 0 {vdd*(1-(5<=count)*(1-fwd))}
vt6 t6 0 {vdd*(6<=count)*(1-fwd)}
vtb6 tb6 0 {vdd*(1-(6<=count)*(1-fwd))}
vt7 t7 0 {vdd*(7<=count)*(1-fwd)}
vtb7 tb7 0 {vdd*(1-(7<=count)*(1-fwd))}
vt8 t8 0 {vdd*(8<=count)*(1-fwd)}
vtb8 tb8 0 {vdd*(1-(8<=count)*(1-fwd))}
vt9 t9 0 {vdd*(9<=count)*(1-fwd)}
vtb9 tb9 0 {vdd*(1-(9<=count)*(1-fwd))}
vt10 t10 0 {vdd*(10<=count)*(1-fwd)}
vtb10 tb10 0 {vdd*(1-(10<=count)*(1-fwd))}
vt11 t11 0 {vdd*(11<=count)*(1-fwd)}
vtb11 tb11 0 {vdd*(1-(11<=count)*(1-fwd))}
vt12 t12 0 {vdd*(12<=count)*(1-fwd)}
vtb12 tb12 0 {vdd*(1-(12<=count)*(1-fwd))}
vt13 t13 0 {vdd*(13<=count)*(1-fwd)}
vtb13 tb13 0 {vdd*(1-(13<=count)*(1-fwd))}
vt14 t14 0 {vdd*(14<=count)*(1-fwd)}
vtb14 tb14 0 {vdd*(1-(14<=count)*(1-fwd))}
vt15 t15 0 {vdd*(15<=count)*(1-fwd)}
vtb15 tb15 0 {vdd*(1-(15<=count)*(1-fwd))}
vt16 t16 0 {vdd*(16<=count)*(1-fwd)}
vtb16 tb16 0 {vdd*(1-(16<=count)*(1-fwd))}
vt17 t17 0 {vdd*(17<=count)*(1-fwd)}
vtb17 tb17 0 {vdd*(1-(17<=count)*(1-fwd))}
vt18 t18 0 {vdd*(18<=count)*(1-fwd)}
vtb18 tb18 0 {vdd*(1-(18<=count)*(1-fwd))}
vt19 t19 0 {vdd*(19<=count)*(1-fwd)}
vtb19 tb19 0 {vdd*(1-(19<=count)*(1-fwd))}
vt20 t20 0 {vdd*(20<=count)*(1-fwd)}
vtb20 tb20 0 {vdd*(1-(20<=count)*(1-fwd))}
vt21 t21 0 {vdd*(21<=count)*(1-fwd)}
vtb21 tb21 0 {vdd*(1-(21<=count)*(1-fwd))}
vt22 t22 0 {vdd*(22<=count)*(1-fwd)}
vtb22 tb22 0 {vdd*(1-(22<=count)*(1-fwd))}
vt23 t23 0 {vdd*(23<=count)*(1-fwd)}
vtb23 tb23 0 {vdd*(1-(23<=count)*(1-fwd))}
vt24 t24 0 {vdd*(24<=count)*(1-fwd)}
vtb24 tb24 0 {vdd*(1-(24<=count)*(1-fwd))}
vt25 t25 0 {vdd*(25<=count)*(1-fwd)}
vtb25 tb25 0 {vdd*(1-(25<=count)*(1-fwd))}
vt26 t26 0 {vdd*(26<=count)*(1-fwd)}
vtb26 tb26 0 {vdd*(1-(26<=count)*(1-fwd))}
vt27 t27 0 {vdd*(27<=count)*(1-fwd)}
vtb27 tb27 0 {vdd*(1-(27<=count)*(1-fwd))}
vt28 t28 0 {vdd*(28<=count)*(1-fwd)}
vtb28 tb28 0 {vdd*(1-(28<=count)*(1-fwd))}
vt29 t29 0 {vdd*(29<=count)*(1-fwd)}
vtb29 tb29 0 {vdd*(1-(29<=count)*(1-fwd))}
vt30 t30 0 {vdd*(30<=count)*(1-fwd)}
vtb30 tb30 0 {vdd*(1-(30<=count)*(1-fwd))}
vt31 t31 0 {vdd*(31<=count)*(1-fwd)}
vtb31 tb31 0 {vdd*(1-(31<=count)*(1-fwd))}

* LINE
xline a0 a32 fe feb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ in inb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 rail 0 line

* LOADS
* A0 carries one SUM input (an inverter and a NAND input, about 3 fF) and the launch output stage.
xsum_n1 sum_1 a0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_p1 sum_1 a0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_n2 sum_2 a0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsum_p2 sum_2 a0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The launch copy drives A0 only in the forward run and pulls it low at start.
vlaunch launch 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} 40n 80n)
rlaunch launch launch_in 40
vlaunch_en launch_en 0 {vdd*fwd}
vlaunch_enb launch_enb 0 {vdd*(1-fwd)}
xlaunch_pe a0 launch_enb launch_p supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xlaunch_pd launch_p launch_in supply supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xlaunch_ne a0 launch_en launch_n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xlaunch_nd launch_n launch_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* The capture senses A32 with a copy of the unit's sense gate.
xa32_n a32_s a32 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa32_p a32_s a32 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each S drives one chain gate and one set gate of the capture, about 2.5 fF. S0 is left open,
* because the capture reads the launch latch for bit 0.
xs1_n s1_y s1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_p s1_y s1 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_n s2_y s2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_p s2_y s2 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3_n s3_y s3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_p s3_y s3 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs4_n s4_y s4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4_p s4_y s4 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs5_n s5_y s5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs5_p s5_y s5 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs6_n s6_y s6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs6_p s6_y s6 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs7_n s7_y s7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs7_p s7_y s7 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs8_n s8_y s8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs8_p s8_y s8 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs9_n s9_y s9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs9_p s9_y s9 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs10_n s10_y s10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs10_p s10_y s10 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs11_n s11_y s11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs11_p s11_y s11 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs12_n s12_y s12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs12_p s12_y s12 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs13_n s13_y s13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs13_p s13_y s13 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs14_n s14_y s14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs14_p s14_y s14 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs15_n s15_y s15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs15_p s15_y s15 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs16_n s16_y s16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs16_p s16_y s16 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs17_n s17_y s17 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs17_p s17_y s17 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs18_n s18_y s18 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs18_p s18_y s18 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs19_n s19_y s19 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs19_p s19_y s19 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs20_n s20_y s20 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs20_p s20_y s20 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs21_n s21_y s21 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs21_p s21_y s21 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs22_n s22_y s22 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs22_p s22_y s22 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs23_n s23_y s23 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs23_p s23_y s23 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs24_n s24_y s24 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs24_p s24_y s24 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs25_n s25_y s25 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs25_p s25_y s25 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs26_n s26_y s26 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs26_p s26_y s26 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs27_n s27_y s27 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs27_p s27_y s27 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs28_n s28_y s28 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs28_p s28_y s28 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs29_n s29_y s29 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs29_p s29_y s29 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs30_n s30_y s30 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs30_p s30_y s30 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs31_n s31_y s31 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs31_p s31_y s31 supply supply sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.tran 20p 14n 0 20p

.control
* FORWARD RUN
* A1 to A31, so neither end node with its extra load is counted
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran fwd30 trig v(xline.xfirst.a1) val=$&half_line rise=1 targ v(xline.xsecond.a15) val=$&half_line rise=1
set fwd30 = "$&fwd30"

* HOLD AT COUNT 31
alterparam fwd=0
alterparam count=31
reset
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran hold31 trig v(in) val=$&half_clk rise=last targ v(a0) val=$&half_line rise=last
set hold31 = "$&hold31"
meas tran bwd30 trig v(xline.xsecond.a15) val=$&half_line fall=last targ v(xline.xfirst.a1) val=$&half_line fall=last
set bwd30 = "$&bwd30"
meas tran fall31 trig v(in) val=$&half_clk fall=last targ v(a0) val=$&half_line fall=last
set fall31 = "$&fall31"
meas tran rail31 avg i(vrail) from=2.25n to=7.25n
set rail31 = "$&rail31"

* HOLD AT COUNT 16
alterparam fwd=0
alterparam count=16
reset
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran hold16 trig v(in) val=$&half_clk rise=last targ v(a0) val=$&half_line rise=last
set hold16 = "$&hold16"

* HOLD AT COUNT 2
alterparam fwd=0
alterparam count=2
reset
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran hold2 trig v(in) val=$&half_clk rise=last targ v(a0) val=$&half_line rise=last
set hold2 = "$&hold2"

* HOLD AT COUNT 1
alterparam fwd=0
alterparam count=1
reset
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran hold1 trig v(in) val=$&half_clk rise=last targ v(a0) val=$&half_line rise=last
set hold1 = "$&hold1"

* HOLD AT COUNT 0
alterparam fwd=0
alterparam count=0
reset
run
let half_line = v(rail)[0] / 2
let half_clk = v(supply)[0] / 2
meas tran hold0 trig v(in) val=$&half_clk rise=last targ v(a0) val=$&half_line rise=last
set hold0 = "$&hold0"

* FIGURES
let unit_fwd_ps = $fwd30 / 30 * 1e12
let unit_bwd_ps = $bwd30 / 30 * 1e12
let unit_mismatch_pct = 100 * ($fwd30 / $bwd30 - 1)
let count0_ps = $hold0 * 1e12
let count1_ps = $hold1 * 1e12
let count2_ps = $hold2 * 1e12
let count16_ps = $hold16 * 1e12
let line_full_ns = $hold31 * 1e9
let restore31_ns = $fall31 * 1e9
let line_slope_ps = ($hold31 - $hold1) / 30 * 1e12
let odd_even_ps = ($hold2 - $hold1) * 1e12 - line_slope_ps
let line_nonlin_ps = ($hold16 - $hold1) * 1e12 - 15 * line_slope_ps
let line31_mw = -1.8e3 * $rail31
print unit_fwd_ps unit_bwd_ps unit_mismatch_pct count0_ps count1_ps count2_ps count16_ps line_full_ns restore31_ns line_slope_ps odd_even_ps line_nonlin_ps line31_mw
quit
.endc

.end
