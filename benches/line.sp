Line: DLLCLKT duty at 800 MHz, count 16 at fine codes 0, 16 and 31 and the operating counts at 31, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"

.options method=trap klu
.param tck=1.25n t_ck0=200p

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* CK AND CKB
vckp ck_src 0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckn ckb_src 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p

* RECEIVERS AND CLOCK BUFFERS
xrxt ck ckb ref pd vpwr 0 rx
xrxb ckb ck rxb pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf
xbufb rxb iclkb vpwr 0 clkbuf
xdet ref fb iclk early vpwr 0 det
xdetdummy rxb 0 iclkb earlydummy vpwr 0 det

* DIVIDER CLOCK INPUTS
* one gate pair on each clock, as estimated in the rx bench
xdivp divclk iclk vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdivn divclk iclk 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdivbp divclkb iclkb vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdivbn divclkb iclkb 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* LINES
xvreg vddl vreg_cell 0 vreg
.ic v(xvreg.gate)={vdd}
vlines vreg_cell vreg 0 $ meters the lines' current
xliner a0r a32r 0 vpwr
+ vpwr vpwr t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ iclk iclkb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vreg 0 line
xlinef a0f a32f 0 vpwr
+ vpwr vpwr tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 tf16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 tbf2 tbf3 tbf4 tbf5 tbf6 tbf7 tbf8 tbf9 tbf10 tbf11 tbf12 tbf13 tbf14 tbf15 tbf16 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ iclkb iclk
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31
+ vreg 0 line
xlaunch fbb 0 0 a0r fired vpwr 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr 0 launch

* CAPTURE INPUTS
* Copies of the capture's input gates on the rise line only. The fall line's sense outputs are open,
* as in cells/dll.sp.
xa32r_n a32r_s a32r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa32r_p a32r_s a32r vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each S drives one chain gate and one set gate of the capture, about 2.5 fF. S0 is left open,
* because the capture reads the launch latch for bit 0.
xs1_n s1_y s1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_p s1_y s1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_n s2_y s2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_p s2_y s2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3_n s3_y s3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_p s3_y s3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs4_n s4_y s4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4_p s4_y s4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs5_n s5_y s5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs5_p s5_y s5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs6_n s6_y s6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs6_p s6_y s6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs7_n s7_y s7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs7_p s7_y s7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs8_n s8_y s8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs8_p s8_y s8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs9_n s9_y s9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs9_p s9_y s9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs10_n s10_y s10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs10_p s10_y s10 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs11_n s11_y s11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs11_p s11_y s11 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs12_n s12_y s12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs12_p s12_y s12 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs13_n s13_y s13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs13_p s13_y s13 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs14_n s14_y s14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs14_p s14_y s14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs15_n s15_y s15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs15_p s15_y s15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs16_n s16_y s16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs16_p s16_y s16 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs17_n s17_y s17 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs17_p s17_y s17 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs18_n s18_y s18 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs18_p s18_y s18 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs19_n s19_y s19 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs19_p s19_y s19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs20_n s20_y s20 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs20_p s20_y s20 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs21_n s21_y s21 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs21_p s21_y s21 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs22_n s22_y s22 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs22_p s22_y s22 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs23_n s23_y s23 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs23_p s23_y s23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs24_n s24_y s24 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs24_p s24_y s24 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs25_n s25_y s25 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs25_p s25_y s25 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs26_n s26_y s26 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs26_p s26_y s26 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs27_n s27_y s27 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs27_p s27_y s27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs28_n s28_y s28 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs28_p s28_y s28 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs29_n s29_y s29 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs29_p s29_y s29 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs30_n s30_y s30 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs30_p s30_y s30 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs31_n s31_y s31 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs31_p s31_y s31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* COUNT
* Count 16 until SWITCH_ODD, then COUNT_ODD until SWITCH_EVEN, then COUNT_EVEN. The fall line loads half
* a period after the rise line. Bits 0, 1 and 17 to 31 never change and are tied.
.param count_odd=16 count_even=16 switch_odd=1 switch_even=2 count_edge=30p
vt2 t2 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(2<=count_odd)} {switch_even} {vdd*(2<=count_odd)} {switch_even+count_edge} {vdd*(2<=count_even)})
vtb2 tb2 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(2>count_odd)} {switch_even} {vdd*(2>count_odd)} {switch_even+count_edge} {vdd*(2>count_even)})
vt3 t3 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(3<=count_odd)} {switch_even} {vdd*(3<=count_odd)} {switch_even+count_edge} {vdd*(3<=count_even)})
vtb3 tb3 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(3>count_odd)} {switch_even} {vdd*(3>count_odd)} {switch_even+count_edge} {vdd*(3>count_even)})
vt4 t4 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(4<=count_odd)} {switch_even} {vdd*(4<=count_odd)} {switch_even+count_edge} {vdd*(4<=count_even)})
vtb4 tb4 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(4>count_odd)} {switch_even} {vdd*(4>count_odd)} {switch_even+count_edge} {vdd*(4>count_even)})
vt5 t5 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(5<=count_odd)} {switch_even} {vdd*(5<=count_odd)} {switch_even+count_edge} {vdd*(5<=count_even)})
vtb5 tb5 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(5>count_odd)} {switch_even} {vdd*(5>count_odd)} {switch_even+count_edge} {vdd*(5>count_even)})
vt6 t6 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(6<=count_odd)} {switch_even} {vdd*(6<=count_odd)} {switch_even+count_edge} {vdd*(6<=count_even)})
vtb6 tb6 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(6>count_odd)} {switch_even} {vdd*(6>count_odd)} {switch_even+count_edge} {vdd*(6>count_even)})
vt7 t7 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(7<=count_odd)} {switch_even} {vdd*(7<=count_odd)} {switch_even+count_edge} {vdd*(7<=count_even)})
vtb7 tb7 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(7>count_odd)} {switch_even} {vdd*(7>count_odd)} {switch_even+count_edge} {vdd*(7>count_even)})
vt8 t8 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(8<=count_odd)} {switch_even} {vdd*(8<=count_odd)} {switch_even+count_edge} {vdd*(8<=count_even)})
vtb8 tb8 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(8>count_odd)} {switch_even} {vdd*(8>count_odd)} {switch_even+count_edge} {vdd*(8>count_even)})
vt9 t9 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(9<=count_odd)} {switch_even} {vdd*(9<=count_odd)} {switch_even+count_edge} {vdd*(9<=count_even)})
vtb9 tb9 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(9>count_odd)} {switch_even} {vdd*(9>count_odd)} {switch_even+count_edge} {vdd*(9>count_even)})
vt10 t10 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(10<=count_odd)} {switch_even} {vdd*(10<=count_odd)} {switch_even+count_edge} {vdd*(10<=count_even)})
vtb10 tb10 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(10>count_odd)} {switch_even} {vdd*(10>count_odd)} {switch_even+count_edge} {vdd*(10>count_even)})
vt11 t11 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(11<=count_odd)} {switch_even} {vdd*(11<=count_odd)} {switch_even+count_edge} {vdd*(11<=count_even)})
vtb11 tb11 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(11>count_odd)} {switch_even} {vdd*(11>count_odd)} {switch_even+count_edge} {vdd*(11>count_even)})
vt12 t12 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(12<=count_odd)} {switch_even} {vdd*(12<=count_odd)} {switch_even+count_edge} {vdd*(12<=count_even)})
vtb12 tb12 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(12>count_odd)} {switch_even} {vdd*(12>count_odd)} {switch_even+count_edge} {vdd*(12>count_even)})
vt13 t13 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(13<=count_odd)} {switch_even} {vdd*(13<=count_odd)} {switch_even+count_edge} {vdd*(13<=count_even)})
vtb13 tb13 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(13>count_odd)} {switch_even} {vdd*(13>count_odd)} {switch_even+count_edge} {vdd*(13>count_even)})
vt14 t14 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(14<=count_odd)} {switch_even} {vdd*(14<=count_odd)} {switch_even+count_edge} {vdd*(14<=count_even)})
vtb14 tb14 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(14>count_odd)} {switch_even} {vdd*(14>count_odd)} {switch_even+count_edge} {vdd*(14>count_even)})
vt15 t15 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(15<=count_odd)} {switch_even} {vdd*(15<=count_odd)} {switch_even+count_edge} {vdd*(15<=count_even)})
vtb15 tb15 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(15>count_odd)} {switch_even} {vdd*(15>count_odd)} {switch_even+count_edge} {vdd*(15>count_even)})
vt16 t16 0 pwl(0 {vdd} {switch_odd} {vdd} {switch_odd+count_edge} {vdd*(16<=count_odd)} {switch_even} {vdd*(16<=count_odd)} {switch_even+count_edge} {vdd*(16<=count_even)})
vtb16 tb16 0 pwl(0 0 {switch_odd} 0 {switch_odd+count_edge} {vdd*(16>count_odd)} {switch_even} {vdd*(16>count_odd)} {switch_even+count_edge} {vdd*(16>count_even)})
vtf2 tf2 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(2<=count_odd)} {switch_even+tck/2} {vdd*(2<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(2<=count_even)})
vtbf2 tbf2 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(2>count_odd)} {switch_even+tck/2} {vdd*(2>count_odd)} {switch_even+tck/2+count_edge} {vdd*(2>count_even)})
vtf3 tf3 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(3<=count_odd)} {switch_even+tck/2} {vdd*(3<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(3<=count_even)})
vtbf3 tbf3 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(3>count_odd)} {switch_even+tck/2} {vdd*(3>count_odd)} {switch_even+tck/2+count_edge} {vdd*(3>count_even)})
vtf4 tf4 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(4<=count_odd)} {switch_even+tck/2} {vdd*(4<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(4<=count_even)})
vtbf4 tbf4 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(4>count_odd)} {switch_even+tck/2} {vdd*(4>count_odd)} {switch_even+tck/2+count_edge} {vdd*(4>count_even)})
vtf5 tf5 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(5<=count_odd)} {switch_even+tck/2} {vdd*(5<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(5<=count_even)})
vtbf5 tbf5 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(5>count_odd)} {switch_even+tck/2} {vdd*(5>count_odd)} {switch_even+tck/2+count_edge} {vdd*(5>count_even)})
vtf6 tf6 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(6<=count_odd)} {switch_even+tck/2} {vdd*(6<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(6<=count_even)})
vtbf6 tbf6 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(6>count_odd)} {switch_even+tck/2} {vdd*(6>count_odd)} {switch_even+tck/2+count_edge} {vdd*(6>count_even)})
vtf7 tf7 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(7<=count_odd)} {switch_even+tck/2} {vdd*(7<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(7<=count_even)})
vtbf7 tbf7 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(7>count_odd)} {switch_even+tck/2} {vdd*(7>count_odd)} {switch_even+tck/2+count_edge} {vdd*(7>count_even)})
vtf8 tf8 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(8<=count_odd)} {switch_even+tck/2} {vdd*(8<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(8<=count_even)})
vtbf8 tbf8 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(8>count_odd)} {switch_even+tck/2} {vdd*(8>count_odd)} {switch_even+tck/2+count_edge} {vdd*(8>count_even)})
vtf9 tf9 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(9<=count_odd)} {switch_even+tck/2} {vdd*(9<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(9<=count_even)})
vtbf9 tbf9 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(9>count_odd)} {switch_even+tck/2} {vdd*(9>count_odd)} {switch_even+tck/2+count_edge} {vdd*(9>count_even)})
vtf10 tf10 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(10<=count_odd)} {switch_even+tck/2} {vdd*(10<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(10<=count_even)})
vtbf10 tbf10 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(10>count_odd)} {switch_even+tck/2} {vdd*(10>count_odd)} {switch_even+tck/2+count_edge} {vdd*(10>count_even)})
vtf11 tf11 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(11<=count_odd)} {switch_even+tck/2} {vdd*(11<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(11<=count_even)})
vtbf11 tbf11 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(11>count_odd)} {switch_even+tck/2} {vdd*(11>count_odd)} {switch_even+tck/2+count_edge} {vdd*(11>count_even)})
vtf12 tf12 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(12<=count_odd)} {switch_even+tck/2} {vdd*(12<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(12<=count_even)})
vtbf12 tbf12 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(12>count_odd)} {switch_even+tck/2} {vdd*(12>count_odd)} {switch_even+tck/2+count_edge} {vdd*(12>count_even)})
vtf13 tf13 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(13<=count_odd)} {switch_even+tck/2} {vdd*(13<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(13<=count_even)})
vtbf13 tbf13 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(13>count_odd)} {switch_even+tck/2} {vdd*(13>count_odd)} {switch_even+tck/2+count_edge} {vdd*(13>count_even)})
vtf14 tf14 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(14<=count_odd)} {switch_even+tck/2} {vdd*(14<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(14<=count_even)})
vtbf14 tbf14 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(14>count_odd)} {switch_even+tck/2} {vdd*(14>count_odd)} {switch_even+tck/2+count_edge} {vdd*(14>count_even)})
vtf15 tf15 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(15<=count_odd)} {switch_even+tck/2} {vdd*(15<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(15<=count_even)})
vtbf15 tbf15 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(15>count_odd)} {switch_even+tck/2} {vdd*(15>count_odd)} {switch_even+tck/2+count_edge} {vdd*(15>count_even)})
vtf16 tf16 0 pwl(0 {vdd} {switch_odd+tck/2} {vdd} {switch_odd+tck/2+count_edge} {vdd*(16<=count_odd)} {switch_even+tck/2} {vdd*(16<=count_odd)} {switch_even+tck/2+count_edge} {vdd*(16<=count_even)})
vtbf16 tbf16 0 pwl(0 0 {switch_odd+tck/2} 0 {switch_odd+tck/2+count_edge} {vdd*(16>count_odd)} {switch_even+tck/2} {vdd*(16>count_odd)} {switch_even+tck/2+count_edge} {vdd*(16>count_even)})

* FINE CODE
* The measured run steps the code from 0 to 16 at SWITCH16 and from 16 to 31 at SWITCH31. The
* line-current run holds code 16.
.param c4_start=1 switch16=1 switch31=2 code_edge=30p
vc0 c0 0 pwl(0 0 {switch31} 0 {switch31+code_edge} {vdd})
vc1 c1 0 pwl(0 0 {switch31} 0 {switch31+code_edge} {vdd})
vc2 c2 0 pwl(0 0 {switch31} 0 {switch31+code_edge} {vdd})
vc3 c3 0 pwl(0 0 {switch31} 0 {switch31+code_edge} {vdd})
vc4 c4 0 pwl(0 {vdd*c4_start} {switch16} {vdd*c4_start} {switch16+code_edge} {vdd})

* OUTPUT PATH
xsum a0r a0f iclk 0 0 q vpwr 0 sum
xfine q fout c0 c1 c2 c3 c4 vpwr 0 fine
xsplit fout outt outb vpwr 0 split
xoutt outt dllclkt vpwr 0 outbuf
xoutb outb dllclkb vpwr 0 outbuf
xreplica outt repp repn vpwr 0 replica
xrxr repp repn fb pd vpwr 0 rx
xbufr fb fbb vpwr 0 clkbuf wp=5.33 wn=2

* VREG PRESET
* The switch holds VREG at VREG_SET from the operating point until RELEASE. A measured run keeps it
* closed until both lines are full, so the follower takes over their current at its own level. Released
* at time 0, VREG would first rise by several mV on the current that the idle lines do not draw yet.
.param release=2p
vset vreg_set 0 {vdd-0.1}
vset_on set_on 0 pwl(0 1 {release} 1 {release+1p} 0)
sset vreg vreg_set set_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1m roff=1t

* EQUILIBRIUM
* A second regulator, idle in the transient, whose resistive load is set to the lines' own V/I
xvregdc vddl vreg_dc 0 vreg
rlines_dc vreg_dc 0 1g

.tran 2p 57n 0 10p

.control
save v(vreg) v(vpwr) v(dllclkt) v(a0r) v(a0f) v(iclk) v(iclkb) v(q) v(fout) v(outt) i(vlines) v(vreg_dc)
* LINE CURRENT
* One short run from the switch's default level. Over two cycles after the fall line's first output
* edge every unit of both lines switches, and the lines draw C V f, so the load is taken as a resistance.
tran 2p 8n 0 10p
let half_line = v(vreg)[0] / 2
let a0f_first = -1
meas tran a0f_first when v(a0f)=$&half_line rise=1
let load_from = a0f_first + 0.5 * 1.25e-9
let load_to = load_from + 2 * 1.25e-9
if a0f_first < 0 | load_to > 8e-9
  echo "line: the lines were not running within 8 ns"
  quit
end
meas tran lines_current avg i(vlines) from=$&load_from to=$&load_to
meas tran lines_level avg v(vreg) from=$&load_from to=$&load_to
let half_clock = v(vpwr)[0] / 2
let iclk_fall = -1
meas tran iclk_fall when v(iclk)=$&half_clock fall=1 td=$&load_from
if iclk_fall < 0
  echo "line: ICLK did not fall within 8 ns"
  quit
end
let load = lines_level / lines_current
set release = "$&load_from"

* OPERATING COUNTS
* The odd and even counts on either side of the corner's 800 MHz lock. The loop decks of the CI run of
* 7531810 held count 9 at tt and counts 2 and 3 at ss_hot and ff_cold. The tt crossings take tt's counts.
set count_odd = 0
set count_even = 0
foreach name tt tt_cap_high tt_cap_low
  strcmp other "@CORNER@" "$name"
  if $other = 0
    set count_odd = 9
    set count_even = 10
  end
end
foreach name ss_hot ff_cold
  strcmp other "@CORNER@" "$name"
  if $other = 0
    set count_odd = 3
    set count_even = 2
  end
end
if $count_odd = 0
  echo "line: no operating counts for the corner @CORNER@"
  quit
end

* SEGMENTS
* One measured run takes count 16 at codes 0, 16 and 31, and then the odd and the even count at code 31,
* where FINE loses most at ss_hot. Each code switch comes a quarter cycle after a rise of this run's
* DLLCLKT, where no DLLCLKT edge of the codes either side and no SUM output edge (on which the fine
* latches open and close) lies within 80 ps at tt, ss_hot or ff_cold. Code 0 is timed from 3.5 cycles
* after its first rise, as in a run of its own, so its fifth timed rise comes about eight cycles after
* this run's first one. Its start-up can lose a cycle against this run (three of the 20 mismatch samples
* at tt did), so its segment ends 9.25 cycles after this run's first rise. Codes 16 and 31 are timed
* from two cycles after their switch, because every edge from the second one on is settled at tt. At
* ss_hot the lines' duty still drifts and a code creeps for several cycles after a step, so codes 16 and
* 31 read 0.07 and 0.42 % lower there than in runs of their own (doc/failures.md). A segment whose fifth
* timed rise falls after the next switch or after the end of the run prints no figures.
*
* A count loads as the architecture orders it, LINE_R on an ICLK fall and LINE_F on the next ICLK rise,
* so both lines take it at the same phase of their own clock. Loaded together, the lines start the new
* count from opposite states, and in one of them the node above the new entry took about six cycles to
* reach its held level, which moved the handed-on duty by up to 0.8 % meanwhile (tt, count 16 to 9).
* The counts are timed from four cycles after their switch. DLLCLKT moves up to seven units earlier at
* the switch, and the lines' duty settles within three cycles of it, while VREG climbs toward the
* smaller load's level for the rest of the segment (tt, count 16 to 9, 0.3 % in the lines).
let half_out = v(vpwr)[0] / 2
let pre_first = -1
meas tran pre_first when v(dllclkt)=$&half_out rise=1
if pre_first < 0
  echo "line: DLLCLKT did not rise within 8 ns"
  quit
end
set settle_cycles = 2
set count_cycles = 4
let switch16 = pre_first + 9.25 * 1.25e-9
let switch31 = switch16 + ($settle_cycles + 5) * 1.25e-9
let switch_odd = switch31 + ($settle_cycles + 5) * 1.25e-9
let switch_odd = iclk_fall + ceil((switch_odd - iclk_fall) / 1.25e-9) * 1.25e-9
let switch_even = switch_odd + ($count_cycles + 5) * 1.25e-9
let run_stop = switch_even + ($count_cycles + 5.25) * 1.25e-9
set switch16 = "$&switch16"
set switch31 = "$&switch31"
set switch_odd = "$&switch_odd"
set switch_even = "$&switch_even"
set run_stop = "$&run_stop"

* EQUILIBRIUM
alter rlines_dc = $&load
op
let level = v(vreg_dc)
set preset = "$&level"
set worst = 50
set spread = 0
set drift = 0
set failed = 0

* MEASURED RUN
alterparam c4_start = 0
alterparam switch16 = $switch16
alterparam switch31 = $switch31
alterparam count_odd = $count_odd
alterparam count_even = $count_even
alterparam switch_odd = $switch_odd
alterparam switch_even = $switch_even
alterparam release = $release
reset
alter vset = $preset
tran 2p $run_stop 0 10p
meas tran vreg_first find v(vreg) at=10p
echo "line: the measured run starts VREG at $&vreg_first V"
let half = v(vpwr)[0] / 2
let first = -1
meas tran first when v(dllclkt)=$&half rise=1
let settle0 = first + 3.5 * 1.25e-9
let settle16 = $switch16 + $settle_cycles * 1.25e-9
let settle31 = $switch31 + $settle_cycles * 1.25e-9
let settleodd = $switch_odd + $count_cycles * 1.25e-9
let settleeven = $switch_even + $count_cycles * 1.25e-9
let bound0 = $switch16
let bound16 = $switch31
let bound31 = $switch_odd
let boundodd = $switch_even
let boundeven = $run_stop

* COUNT 16 AT CODES 0, 16 AND 31, THEN THE ODD AND EVEN COUNTS
foreach code 0 16 31 odd even
  let settle = settle$code
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let f4 = -1
  meas tran r1 when v(dllclkt)=$&half rise=1 td=$&settle
  meas tran r2 when v(dllclkt)=$&half rise=2 td=$&settle
  meas tran r3 when v(dllclkt)=$&half rise=3 td=$&settle
  meas tran r4 when v(dllclkt)=$&half rise=4 td=$&settle
  meas tran r5 when v(dllclkt)=$&half rise=5 td=$&settle
  meas tran f1 when v(dllclkt)=$&half fall=1 td=$&r1
  meas tran f2 when v(dllclkt)=$&half fall=2 td=$&r1
  meas tran f3 when v(dllclkt)=$&half fall=3 td=$&r1
  meas tran f4 when v(dllclkt)=$&half fall=4 td=$&r1
  meas tran vreg_start avg v(vreg) from=$&r1 to=$&r2
  meas tran vreg_end avg v(vreg) from=$&r4 to=$&r5
  set vreg_level = "$&vreg_end"
  if first < 0 | r1 < 0 | r5 < 0 | f4 < 0
    echo "line: DLLCLKT has fewer than five rises after settling in segment $code"
    set failed = 1
  end
  if r5 > bound$code
    echo "line: the fifth timed rise in segment $code comes after its segment ends"
    set failed = 1
  end
  let duty = 100 * (f1 + f2 + f3 + f4 - r1 - r2 - r3 - r4) / (r5 - r1)
  let cycle1 = 100 * (f1 - r1) / (r2 - r1)
  let cycle4 = 100 * (f4 - r4) / (r5 - r4)
  let cycle_pp = abs(cycle4 - cycle1)
  if cycle_pp > $spread
    set spread = "$&cycle_pp"
  end
  let vreg_move = 1e3 * abs(vreg_end - vreg_start)
  if vreg_move > $drift
    set drift = "$&vreg_move"
  end
  if abs(duty - 50) > abs($worst - 50)
    set worst = "$&duty"
  end
  let duty$code = duty
end

* STAGES
* One settled cycle each at count 16 and code 16, and the lines alone at the odd and even counts. The
* lines pass the ICLK and ICLKB rises to SUM, which is set by the A0R rise and reset by the A0F rise,
* so the spacing of each rise pair is the duty handed on.
let settle = settle16
let half_line = mean(v(vreg)) / 2
let stage = -1
let set_rise = -1
let reset_rise = -1
meas tran set_rise when v(a0r)=$&half_line rise=1 td=$&settle
meas tran reset_rise when v(a0f)=$&half_line rise=1 td=$&set_rise
meas tran set_next when v(a0r)=$&half_line rise=2 td=$&settle
let stage = 100 * (reset_rise - set_rise) / (set_next - set_rise)
set lines_duty = "$&stage"
foreach count odd even
  let settle = settle$count
  let set_rise = -1
  let reset_rise = -1
  let set_next = -1
  meas tran set_rise when v(a0r)=$&half_line rise=1 td=$&settle
  meas tran reset_rise when v(a0f)=$&half_line rise=1 td=$&set_rise
  meas tran set_next when v(a0r)=$&half_line rise=2 td=$&settle
  let stage = 100 * (reset_rise - set_rise) / (set_next - set_rise)
  set lines_duty_$count = "$&stage"
end
let settle = settle16
meas tran iclk_r1 when v(iclk)=$&half rise=1 td=$&settle
meas tran iclkb_r1 when v(iclkb)=$&half rise=1 td=$&iclk_r1
meas tran iclk_r2 when v(iclk)=$&half rise=2 td=$&settle
let stage = 100 * (iclkb_r1 - iclk_r1) / (iclk_r2 - iclk_r1)
set clocks_duty = "$&stage"
meas tran sum_r1 when v(q)=$&half rise=1 td=$&settle
meas tran sum_f1 when v(q)=$&half fall=1 td=$&sum_r1
meas tran sum_r2 when v(q)=$&half rise=2 td=$&settle
let stage = 100 * (sum_f1 - sum_r1) / (sum_r2 - sum_r1)
set sum_duty = "$&stage"
meas tran fine_r1 when v(fout)=$&half rise=1 td=$&settle
meas tran fine_f1 when v(fout)=$&half fall=1 td=$&fine_r1
meas tran fine_r2 when v(fout)=$&half rise=2 td=$&settle
let stage = 100 * (fine_f1 - fine_r1) / (fine_r2 - fine_r1)
set fine_duty = "$&stage"
meas tran split_r1 when v(outt)=$&half rise=1 td=$&settle
meas tran split_f1 when v(outt)=$&half fall=1 td=$&split_r1
meas tran split_r2 when v(outt)=$&half rise=2 td=$&settle
let stage = 100 * (split_f1 - split_r1) / (split_r2 - split_r1)
set split_duty = "$&stage"

* FIGURES
if $failed = 0
  let duty_pct = $worst
  let duty_code0_pct = duty0
  let duty_code16_pct = duty16
  let duty_code31_pct = duty31
  let count_odd = $count_odd
  let count_even = $count_even
  let duty_odd_pct = dutyodd
  let duty_even_pct = dutyeven
  let lines_duty_odd_pct = $lines_duty_odd
  let lines_duty_even_pct = $lines_duty_even
  let duty_settle_pct = $spread
  let clocks_duty_pct = $clocks_duty
  let lines_duty_pct = $lines_duty
  let sum_duty_pct = $sum_duty
  let fine_duty_pct = $fine_duty
  let split_duty_pct = $split_duty
  let vreg_v = $vreg_level
  let vreg_preset_v = $preset
  let vreg_drift_mv = $drift
  print duty_pct duty_code0_pct duty_code16_pct duty_code31_pct duty_settle_pct
  print count_odd count_even duty_odd_pct duty_even_pct lines_duty_odd_pct lines_duty_even_pct
  print clocks_duty_pct lines_duty_pct sum_duty_pct fine_duty_pct split_duty_pct
  print vreg_v vreg_preset_v vreg_drift_mv
end
quit
.endc

.end
