lemur-strobe acquisition: line, capture, launch, freeze, divider, SUM and FINE through six acquisitions per frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp
.include ../cells/capture.sp
.include ../cells/launch.sp
.include ../cells/div.sp
.include ../cells/sum.sp
.include ../cells/fine.sp
.include ../cells/split.sp
.include ../cells/clkbuf.sp
.include ../cells/vreg.sp

.options method=trap klu
.param period=1.25n
.param edge=80p
* FBB runs 1/48 of a period slower than ICLK, so its phase slides over one whole period in the
* 48 cycles of six acquisitions, one every eight cycles.
.param slip={period/48}
.param acq_every={8*period}

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}

* CLOCKS
* Sources with real edges through 40 ohm into the IP's clock buffers
vclk clk_src 0 pulse(0 {vdd} {0.3n-edge/2} {edge} {edge} {period/2-edge} {period})
vclkb clkb_src 0 pulse({vdd} 0 {0.3n-edge/2} {edge} {edge} {period/2-edge} {period})
vfbb fbb_src 0 pulse(0 {vdd} {0.3n-edge/2} {edge} {edge} {(period+slip)/2-edge} {period+slip})
rclk clk_src clk_in 40
rclkb clkb_src clkb_in 40
rfbb fbb_src fbb_in 40
xbufi clk_in iclk vpwr 0 clkbuf
xbufib clkb_in iclkb vpwr 0 clkbuf
xbuff fbb_in fbb vpwr 0 clkbuf wp=5.33 wn=2

* RESET AND REQUESTS
* RSTN rises in a CLK low phase. ACQREQ is high for four cycles of every eight, as the logic holds it
* from one LCLK tick to the next.
vrstn rstn_src 0 pwl(0 0 {0.3n+0.75*period} 0 {0.3n+0.75*period+edge} {vdd})
vacq acq_src 0 pulse(0 {vdd} {0.3n+1.2*period} {edge} {edge} {4*period} {acq_every})
rrstn rstn_src rstn 100
racq acq_src acqreq 100
* the logic's output wires, which also keep the request nodes from stalling the time step
xcrstn rstn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcacq acqreq 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LINES, CAPTURE AND ACQUISITION
xvreg vddl vreg 0 vreg
xline a0 a32 fe feb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclk iclkb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vreg 0 line
xlinef a0f a32f 0 vpwr
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclkb iclk sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31 vreg 0 line
xcapture fired s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ a32 hold 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ ovf fe feb vpwr 0 capture
xdiv iclk iclkb rstn acqreq fwd bwd lclk sel sumhold hold win vpwr 0 div
xlaunch fbb win hold a0 fired vpwr 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr 0 launch

* OUTPUT PATH LOADS
xsum a0 a0f iclk sel sumhold q vpwr 0 sum
xfine q fout 0 0 0 0 vpwr vpwr 0 fine
xsplit fout outt outb vpwr 0 split
* each split output carries an output buffer's first stage, about 10 fF
xcoutt outt 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcoutb outb 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* the logic's LCLK input
xlogic_n logic_1 lclk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlogic_p logic_1 lclk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* COUNT READ
bcount count 0 v=u(v(t1)-v(vpwr)/2)+u(v(t2)-v(vpwr)/2)+u(v(t3)-v(vpwr)/2)+u(v(t4)-v(vpwr)/2)+u(v(t5)-v(vpwr)/2)+u(v(t6)-v(vpwr)/2)+u(v(t7)-v(vpwr)/2)+u(v(t8)-v(vpwr)/2)+u(v(t9)-v(vpwr)/2)+u(v(t10)-v(vpwr)/2)+u(v(t11)-v(vpwr)/2)+u(v(t12)-v(vpwr)/2)+u(v(t13)-v(vpwr)/2)+u(v(t14)-v(vpwr)/2)+u(v(t15)-v(vpwr)/2)+u(v(t16)-v(vpwr)/2)+u(v(t17)-v(vpwr)/2)+u(v(t18)-v(vpwr)/2)+u(v(t19)-v(vpwr)/2)+u(v(t20)-v(vpwr)/2)+u(v(t21)-v(vpwr)/2)+u(v(t22)-v(vpwr)/2)+u(v(t23)-v(vpwr)/2)+u(v(t24)-v(vpwr)/2)+u(v(t25)-v(vpwr)/2)+u(v(t26)-v(vpwr)/2)+u(v(t27)-v(vpwr)/2)+u(v(t28)-v(vpwr)/2)+u(v(t29)-v(vpwr)/2)+u(v(t30)-v(vpwr)/2)+u(v(t31)-v(vpwr)/2)
rcount count 0 1meg

.ic v(xvreg.gate)={vdd} v(vreg)={vdd-0.2}

.control
option numdgt=7

* A SWEEP
alterparam period=1.25n
reset
tran 10p 64n 0 10p
let half = v(vpwr)[0] / 2
let half_line = v(vreg)[length(v(vreg)) - 1] / 2
let period = 1.25n
let tu_sum = 0
let tu_runs = 0
meas tran hr1 when v(hold)=$&half rise=1
meas tran frz1 when v(fe)=$&half fall=1 td=$&hr1
meas tran frd1 when v(fired)=$&half rise=1 td=$&hr1
let look = frd1 - 0.1n
meas tran launch1 when v(a0)=$&half_line fall=1 td=$&look
let look = frd1 - 1.1n
meas tran fbb1 when v(fbb)=$&half rise=1 td=$&look
let look = fbb1 - 0.5n
meas tran fbbin1 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz1 - period
meas tran close1 when v(iclk)=$&half rise=1 td=$&look
let look = close1 - 0.5n
meas tran clkin1 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux1 when v(q)=$&half rise=1 td=$&close1
let look = close1 + 2.5 * period
meas tran qhold1 when v(q)=$&half rise=1 td=$&look
let look = frz1 + 1.5n
meas tran count1 find v(count) at=$&look
meas tran fired1 find v(fired) at=$&look
if count1 > 4.5
  meas tran node2_1 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch1
  meas tran node4_1 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch1
  let tu_sum = tu_sum + (node4_1 - node2_1) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr2 when v(hold)=$&half rise=2
meas tran frz2 when v(fe)=$&half fall=1 td=$&hr2
meas tran frd2 when v(fired)=$&half rise=1 td=$&hr2
let look = frd2 - 0.1n
meas tran launch2 when v(a0)=$&half_line fall=1 td=$&look
let look = frd2 - 1.1n
meas tran fbb2 when v(fbb)=$&half rise=1 td=$&look
let look = fbb2 - 0.5n
meas tran fbbin2 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz2 - period
meas tran close2 when v(iclk)=$&half rise=1 td=$&look
let look = close2 - 0.5n
meas tran clkin2 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux2 when v(q)=$&half rise=1 td=$&close2
let look = close2 + 2.5 * period
meas tran qhold2 when v(q)=$&half rise=1 td=$&look
let look = frz2 + 1.5n
meas tran count2 find v(count) at=$&look
meas tran fired2 find v(fired) at=$&look
if count2 > 4.5
  meas tran node2_2 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch2
  meas tran node4_2 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch2
  let tu_sum = tu_sum + (node4_2 - node2_2) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr3 when v(hold)=$&half rise=3
meas tran frz3 when v(fe)=$&half fall=1 td=$&hr3
meas tran frd3 when v(fired)=$&half rise=1 td=$&hr3
let look = frd3 - 0.1n
meas tran launch3 when v(a0)=$&half_line fall=1 td=$&look
let look = frd3 - 1.1n
meas tran fbb3 when v(fbb)=$&half rise=1 td=$&look
let look = fbb3 - 0.5n
meas tran fbbin3 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz3 - period
meas tran close3 when v(iclk)=$&half rise=1 td=$&look
let look = close3 - 0.5n
meas tran clkin3 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux3 when v(q)=$&half rise=1 td=$&close3
let look = close3 + 2.5 * period
meas tran qhold3 when v(q)=$&half rise=1 td=$&look
let look = frz3 + 1.5n
meas tran count3 find v(count) at=$&look
meas tran fired3 find v(fired) at=$&look
if count3 > 4.5
  meas tran node2_3 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch3
  meas tran node4_3 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch3
  let tu_sum = tu_sum + (node4_3 - node2_3) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr4 when v(hold)=$&half rise=4
meas tran frz4 when v(fe)=$&half fall=1 td=$&hr4
meas tran frd4 when v(fired)=$&half rise=1 td=$&hr4
let look = frd4 - 0.1n
meas tran launch4 when v(a0)=$&half_line fall=1 td=$&look
let look = frd4 - 1.1n
meas tran fbb4 when v(fbb)=$&half rise=1 td=$&look
let look = fbb4 - 0.5n
meas tran fbbin4 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz4 - period
meas tran close4 when v(iclk)=$&half rise=1 td=$&look
let look = close4 - 0.5n
meas tran clkin4 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux4 when v(q)=$&half rise=1 td=$&close4
let look = close4 + 2.5 * period
meas tran qhold4 when v(q)=$&half rise=1 td=$&look
let look = frz4 + 1.5n
meas tran count4 find v(count) at=$&look
meas tran fired4 find v(fired) at=$&look
if count4 > 4.5
  meas tran node2_4 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch4
  meas tran node4_4 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch4
  let tu_sum = tu_sum + (node4_4 - node2_4) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr5 when v(hold)=$&half rise=5
meas tran frz5 when v(fe)=$&half fall=1 td=$&hr5
meas tran frd5 when v(fired)=$&half rise=1 td=$&hr5
let look = frd5 - 0.1n
meas tran launch5 when v(a0)=$&half_line fall=1 td=$&look
let look = frd5 - 1.1n
meas tran fbb5 when v(fbb)=$&half rise=1 td=$&look
let look = fbb5 - 0.5n
meas tran fbbin5 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz5 - period
meas tran close5 when v(iclk)=$&half rise=1 td=$&look
let look = close5 - 0.5n
meas tran clkin5 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux5 when v(q)=$&half rise=1 td=$&close5
let look = close5 + 2.5 * period
meas tran qhold5 when v(q)=$&half rise=1 td=$&look
let look = frz5 + 1.5n
meas tran count5 find v(count) at=$&look
meas tran fired5 find v(fired) at=$&look
if count5 > 4.5
  meas tran node2_5 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch5
  meas tran node4_5 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch5
  let tu_sum = tu_sum + (node4_5 - node2_5) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr6 when v(hold)=$&half rise=6
meas tran frz6 when v(fe)=$&half fall=1 td=$&hr6
meas tran frd6 when v(fired)=$&half rise=1 td=$&hr6
let look = frd6 - 0.1n
meas tran launch6 when v(a0)=$&half_line fall=1 td=$&look
let look = frd6 - 1.1n
meas tran fbb6 when v(fbb)=$&half rise=1 td=$&look
let look = fbb6 - 0.5n
meas tran fbbin6 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz6 - period
meas tran close6 when v(iclk)=$&half rise=1 td=$&look
let look = close6 - 0.5n
meas tran clkin6 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux6 when v(q)=$&half rise=1 td=$&close6
let look = close6 + 2.5 * period
meas tran qhold6 when v(q)=$&half rise=1 td=$&look
let look = frz6 + 1.5n
meas tran count6 find v(count) at=$&look
meas tran fired6 find v(fired) at=$&look
if count6 > 4.5
  meas tran node2_6 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch6
  meas tran node4_6 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch6
  let tu_sum = tu_sum + (node4_6 - node2_6) / 2
  let tu_runs = tu_runs + 1
end
let tu = tu_sum / tu_runs
let acq_unit_a_ps = 1e12 * tu
let quant_max = -99
let quant_min = 99
let loop_max = -99
let loop_min = 99
print acq_unit_a_ps
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold1 - close1) + (close1 - clkin1) - (close1 - fbb1) - (fbb1 - fbbin1) - (qmux1 - close1)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a1_ps = 1e12 * (fbb1 - close1)
let run_a1_ps = 1e12 * (frz1 - launch1)
let ideal_a1 = (frz1 - launch1) / tu
let read_a1 = floor(count1 + 0.5)
let quant_a1 = read_a1 - ideal_a1
let needed_a1 = read_a1 - residual / tu
let error_a1 = residual / tu
let fired_a1 = floor(fired1 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a1 + abs(quant_max - quant_a1)) / 2
let quant_min = (quant_min + quant_a1 - abs(quant_min - quant_a1)) / 2
let loop_max = (loop_max + error_a1 + abs(loop_max - error_a1)) / 2
let loop_min = (loop_min + error_a1 - abs(loop_min - error_a1)) / 2
print phase_a1_ps run_a1_ps ideal_a1 read_a1 quant_a1 needed_a1 error_a1 fired_a1
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold2 - close2) + (close2 - clkin2) - (close2 - fbb2) - (fbb2 - fbbin2) - (qmux2 - close2)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a2_ps = 1e12 * (fbb2 - close2)
let run_a2_ps = 1e12 * (frz2 - launch2)
let ideal_a2 = (frz2 - launch2) / tu
let read_a2 = floor(count2 + 0.5)
let quant_a2 = read_a2 - ideal_a2
let needed_a2 = read_a2 - residual / tu
let error_a2 = residual / tu
let fired_a2 = floor(fired2 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a2 + abs(quant_max - quant_a2)) / 2
let quant_min = (quant_min + quant_a2 - abs(quant_min - quant_a2)) / 2
let loop_max = (loop_max + error_a2 + abs(loop_max - error_a2)) / 2
let loop_min = (loop_min + error_a2 - abs(loop_min - error_a2)) / 2
print phase_a2_ps run_a2_ps ideal_a2 read_a2 quant_a2 needed_a2 error_a2 fired_a2
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold3 - close3) + (close3 - clkin3) - (close3 - fbb3) - (fbb3 - fbbin3) - (qmux3 - close3)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a3_ps = 1e12 * (fbb3 - close3)
let run_a3_ps = 1e12 * (frz3 - launch3)
let ideal_a3 = (frz3 - launch3) / tu
let read_a3 = floor(count3 + 0.5)
let quant_a3 = read_a3 - ideal_a3
let needed_a3 = read_a3 - residual / tu
let error_a3 = residual / tu
let fired_a3 = floor(fired3 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a3 + abs(quant_max - quant_a3)) / 2
let quant_min = (quant_min + quant_a3 - abs(quant_min - quant_a3)) / 2
let loop_max = (loop_max + error_a3 + abs(loop_max - error_a3)) / 2
let loop_min = (loop_min + error_a3 - abs(loop_min - error_a3)) / 2
print phase_a3_ps run_a3_ps ideal_a3 read_a3 quant_a3 needed_a3 error_a3 fired_a3
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold4 - close4) + (close4 - clkin4) - (close4 - fbb4) - (fbb4 - fbbin4) - (qmux4 - close4)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a4_ps = 1e12 * (fbb4 - close4)
let run_a4_ps = 1e12 * (frz4 - launch4)
let ideal_a4 = (frz4 - launch4) / tu
let read_a4 = floor(count4 + 0.5)
let quant_a4 = read_a4 - ideal_a4
let needed_a4 = read_a4 - residual / tu
let error_a4 = residual / tu
let fired_a4 = floor(fired4 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a4 + abs(quant_max - quant_a4)) / 2
let quant_min = (quant_min + quant_a4 - abs(quant_min - quant_a4)) / 2
let loop_max = (loop_max + error_a4 + abs(loop_max - error_a4)) / 2
let loop_min = (loop_min + error_a4 - abs(loop_min - error_a4)) / 2
print phase_a4_ps run_a4_ps ideal_a4 read_a4 quant_a4 needed_a4 error_a4 fired_a4
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold5 - close5) + (close5 - clkin5) - (close5 - fbb5) - (fbb5 - fbbin5) - (qmux5 - close5)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a5_ps = 1e12 * (fbb5 - close5)
let run_a5_ps = 1e12 * (frz5 - launch5)
let ideal_a5 = (frz5 - launch5) / tu
let read_a5 = floor(count5 + 0.5)
let quant_a5 = read_a5 - ideal_a5
let needed_a5 = read_a5 - residual / tu
let error_a5 = residual / tu
let fired_a5 = floor(fired5 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a5 + abs(quant_max - quant_a5)) / 2
let quant_min = (quant_min + quant_a5 - abs(quant_min - quant_a5)) / 2
let loop_max = (loop_max + error_a5 + abs(loop_max - error_a5)) / 2
let loop_min = (loop_min + error_a5 - abs(loop_min - error_a5)) / 2
print phase_a5_ps run_a5_ps ideal_a5 read_a5 quant_a5 needed_a5 error_a5 fired_a5
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold6 - close6) + (close6 - clkin6) - (close6 - fbb6) - (fbb6 - fbbin6) - (qmux6 - close6)
let residual = residual - period * floor(residual / period + 0.5)
let phase_a6_ps = 1e12 * (fbb6 - close6)
let run_a6_ps = 1e12 * (frz6 - launch6)
let ideal_a6 = (frz6 - launch6) / tu
let read_a6 = floor(count6 + 0.5)
let quant_a6 = read_a6 - ideal_a6
let needed_a6 = read_a6 - residual / tu
let error_a6 = residual / tu
let fired_a6 = floor(fired6 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_a6 + abs(quant_max - quant_a6)) / 2
let quant_min = (quant_min + quant_a6 - abs(quant_min - quant_a6)) / 2
let loop_max = (loop_max + error_a6 + abs(loop_max - error_a6)) / 2
let loop_min = (loop_min + error_a6 - abs(loop_min - error_a6)) / 2
print phase_a6_ps run_a6_ps ideal_a6 read_a6 quant_a6 needed_a6 error_a6 fired_a6
let quant_error_max_a = quant_max
let quant_error_min_a = quant_min
let acq_error_max_a = loop_max
let acq_error_min_a = loop_min
print quant_error_max_a quant_error_min_a acq_error_max_a acq_error_min_a

* B SWEEP
alterparam period=1.876n
reset
tran 10p 96n 0 10p
let half = v(vpwr)[0] / 2
let half_line = v(vreg)[length(v(vreg)) - 1] / 2
let period = 1.876n
let tu_sum = 0
let tu_runs = 0
meas tran hr1 when v(hold)=$&half rise=1
meas tran frz1 when v(fe)=$&half fall=1 td=$&hr1
meas tran frd1 when v(fired)=$&half rise=1 td=$&hr1
let look = frd1 - 0.1n
meas tran launch1 when v(a0)=$&half_line fall=1 td=$&look
let look = frd1 - 1.1n
meas tran fbb1 when v(fbb)=$&half rise=1 td=$&look
let look = fbb1 - 0.5n
meas tran fbbin1 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz1 - period
meas tran close1 when v(iclk)=$&half rise=1 td=$&look
let look = close1 - 0.5n
meas tran clkin1 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux1 when v(q)=$&half rise=1 td=$&close1
let look = close1 + 2.5 * period
meas tran qhold1 when v(q)=$&half rise=1 td=$&look
let look = frz1 + 1.5n
meas tran count1 find v(count) at=$&look
meas tran fired1 find v(fired) at=$&look
if count1 > 4.5
  meas tran node2_1 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch1
  meas tran node4_1 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch1
  let tu_sum = tu_sum + (node4_1 - node2_1) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr2 when v(hold)=$&half rise=2
meas tran frz2 when v(fe)=$&half fall=1 td=$&hr2
meas tran frd2 when v(fired)=$&half rise=1 td=$&hr2
let look = frd2 - 0.1n
meas tran launch2 when v(a0)=$&half_line fall=1 td=$&look
let look = frd2 - 1.1n
meas tran fbb2 when v(fbb)=$&half rise=1 td=$&look
let look = fbb2 - 0.5n
meas tran fbbin2 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz2 - period
meas tran close2 when v(iclk)=$&half rise=1 td=$&look
let look = close2 - 0.5n
meas tran clkin2 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux2 when v(q)=$&half rise=1 td=$&close2
let look = close2 + 2.5 * period
meas tran qhold2 when v(q)=$&half rise=1 td=$&look
let look = frz2 + 1.5n
meas tran count2 find v(count) at=$&look
meas tran fired2 find v(fired) at=$&look
if count2 > 4.5
  meas tran node2_2 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch2
  meas tran node4_2 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch2
  let tu_sum = tu_sum + (node4_2 - node2_2) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr3 when v(hold)=$&half rise=3
meas tran frz3 when v(fe)=$&half fall=1 td=$&hr3
meas tran frd3 when v(fired)=$&half rise=1 td=$&hr3
let look = frd3 - 0.1n
meas tran launch3 when v(a0)=$&half_line fall=1 td=$&look
let look = frd3 - 1.1n
meas tran fbb3 when v(fbb)=$&half rise=1 td=$&look
let look = fbb3 - 0.5n
meas tran fbbin3 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz3 - period
meas tran close3 when v(iclk)=$&half rise=1 td=$&look
let look = close3 - 0.5n
meas tran clkin3 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux3 when v(q)=$&half rise=1 td=$&close3
let look = close3 + 2.5 * period
meas tran qhold3 when v(q)=$&half rise=1 td=$&look
let look = frz3 + 1.5n
meas tran count3 find v(count) at=$&look
meas tran fired3 find v(fired) at=$&look
if count3 > 4.5
  meas tran node2_3 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch3
  meas tran node4_3 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch3
  let tu_sum = tu_sum + (node4_3 - node2_3) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr4 when v(hold)=$&half rise=4
meas tran frz4 when v(fe)=$&half fall=1 td=$&hr4
meas tran frd4 when v(fired)=$&half rise=1 td=$&hr4
let look = frd4 - 0.1n
meas tran launch4 when v(a0)=$&half_line fall=1 td=$&look
let look = frd4 - 1.1n
meas tran fbb4 when v(fbb)=$&half rise=1 td=$&look
let look = fbb4 - 0.5n
meas tran fbbin4 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz4 - period
meas tran close4 when v(iclk)=$&half rise=1 td=$&look
let look = close4 - 0.5n
meas tran clkin4 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux4 when v(q)=$&half rise=1 td=$&close4
let look = close4 + 2.5 * period
meas tran qhold4 when v(q)=$&half rise=1 td=$&look
let look = frz4 + 1.5n
meas tran count4 find v(count) at=$&look
meas tran fired4 find v(fired) at=$&look
if count4 > 4.5
  meas tran node2_4 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch4
  meas tran node4_4 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch4
  let tu_sum = tu_sum + (node4_4 - node2_4) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr5 when v(hold)=$&half rise=5
meas tran frz5 when v(fe)=$&half fall=1 td=$&hr5
meas tran frd5 when v(fired)=$&half rise=1 td=$&hr5
let look = frd5 - 0.1n
meas tran launch5 when v(a0)=$&half_line fall=1 td=$&look
let look = frd5 - 1.1n
meas tran fbb5 when v(fbb)=$&half rise=1 td=$&look
let look = fbb5 - 0.5n
meas tran fbbin5 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz5 - period
meas tran close5 when v(iclk)=$&half rise=1 td=$&look
let look = close5 - 0.5n
meas tran clkin5 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux5 when v(q)=$&half rise=1 td=$&close5
let look = close5 + 2.5 * period
meas tran qhold5 when v(q)=$&half rise=1 td=$&look
let look = frz5 + 1.5n
meas tran count5 find v(count) at=$&look
meas tran fired5 find v(fired) at=$&look
if count5 > 4.5
  meas tran node2_5 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch5
  meas tran node4_5 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch5
  let tu_sum = tu_sum + (node4_5 - node2_5) / 2
  let tu_runs = tu_runs + 1
end
meas tran hr6 when v(hold)=$&half rise=6
meas tran frz6 when v(fe)=$&half fall=1 td=$&hr6
meas tran frd6 when v(fired)=$&half rise=1 td=$&hr6
let look = frd6 - 0.1n
meas tran launch6 when v(a0)=$&half_line fall=1 td=$&look
let look = frd6 - 1.1n
meas tran fbb6 when v(fbb)=$&half rise=1 td=$&look
let look = fbb6 - 0.5n
meas tran fbbin6 when v(fbb_in)=$&half rise=1 td=$&look
let look = frz6 - period
meas tran close6 when v(iclk)=$&half rise=1 td=$&look
let look = close6 - 0.5n
meas tran clkin6 when v(clk_in)=$&half rise=1 td=$&look
meas tran qmux6 when v(q)=$&half rise=1 td=$&close6
let look = close6 + 2.5 * period
meas tran qhold6 when v(q)=$&half rise=1 td=$&look
let look = frz6 + 1.5n
meas tran count6 find v(count) at=$&look
meas tran fired6 find v(fired) at=$&look
if count6 > 4.5
  meas tran node2_6 when v(xline.xfirst.a2)=$&half_line fall=1 td=$&launch6
  meas tran node4_6 when v(xline.xfirst.a4)=$&half_line fall=1 td=$&launch6
  let tu_sum = tu_sum + (node4_6 - node2_6) / 2
  let tu_runs = tu_runs + 1
end
let tu = tu_sum / tu_runs
let acq_unit_b_ps = 1e12 * tu
let quant_max = -99
let quant_min = 99
let loop_max = -99
let loop_min = 99
print acq_unit_b_ps
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold1 - close1) + (close1 - clkin1) - (close1 - fbb1) - (fbb1 - fbbin1) - (qmux1 - close1)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b1_ps = 1e12 * (fbb1 - close1)
let run_b1_ps = 1e12 * (frz1 - launch1)
let ideal_b1 = (frz1 - launch1) / tu
let read_b1 = floor(count1 + 0.5)
let quant_b1 = read_b1 - ideal_b1
let needed_b1 = read_b1 - residual / tu
let error_b1 = residual / tu
let fired_b1 = floor(fired1 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b1 + abs(quant_max - quant_b1)) / 2
let quant_min = (quant_min + quant_b1 - abs(quant_min - quant_b1)) / 2
let loop_max = (loop_max + error_b1 + abs(loop_max - error_b1)) / 2
let loop_min = (loop_min + error_b1 - abs(loop_min - error_b1)) / 2
print phase_b1_ps run_b1_ps ideal_b1 read_b1 quant_b1 needed_b1 error_b1 fired_b1
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold2 - close2) + (close2 - clkin2) - (close2 - fbb2) - (fbb2 - fbbin2) - (qmux2 - close2)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b2_ps = 1e12 * (fbb2 - close2)
let run_b2_ps = 1e12 * (frz2 - launch2)
let ideal_b2 = (frz2 - launch2) / tu
let read_b2 = floor(count2 + 0.5)
let quant_b2 = read_b2 - ideal_b2
let needed_b2 = read_b2 - residual / tu
let error_b2 = residual / tu
let fired_b2 = floor(fired2 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b2 + abs(quant_max - quant_b2)) / 2
let quant_min = (quant_min + quant_b2 - abs(quant_min - quant_b2)) / 2
let loop_max = (loop_max + error_b2 + abs(loop_max - error_b2)) / 2
let loop_min = (loop_min + error_b2 - abs(loop_min - error_b2)) / 2
print phase_b2_ps run_b2_ps ideal_b2 read_b2 quant_b2 needed_b2 error_b2 fired_b2
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold3 - close3) + (close3 - clkin3) - (close3 - fbb3) - (fbb3 - fbbin3) - (qmux3 - close3)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b3_ps = 1e12 * (fbb3 - close3)
let run_b3_ps = 1e12 * (frz3 - launch3)
let ideal_b3 = (frz3 - launch3) / tu
let read_b3 = floor(count3 + 0.5)
let quant_b3 = read_b3 - ideal_b3
let needed_b3 = read_b3 - residual / tu
let error_b3 = residual / tu
let fired_b3 = floor(fired3 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b3 + abs(quant_max - quant_b3)) / 2
let quant_min = (quant_min + quant_b3 - abs(quant_min - quant_b3)) / 2
let loop_max = (loop_max + error_b3 + abs(loop_max - error_b3)) / 2
let loop_min = (loop_min + error_b3 - abs(loop_min - error_b3)) / 2
print phase_b3_ps run_b3_ps ideal_b3 read_b3 quant_b3 needed_b3 error_b3 fired_b3
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold4 - close4) + (close4 - clkin4) - (close4 - fbb4) - (fbb4 - fbbin4) - (qmux4 - close4)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b4_ps = 1e12 * (fbb4 - close4)
let run_b4_ps = 1e12 * (frz4 - launch4)
let ideal_b4 = (frz4 - launch4) / tu
let read_b4 = floor(count4 + 0.5)
let quant_b4 = read_b4 - ideal_b4
let needed_b4 = read_b4 - residual / tu
let error_b4 = residual / tu
let fired_b4 = floor(fired4 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b4 + abs(quant_max - quant_b4)) / 2
let quant_min = (quant_min + quant_b4 - abs(quant_min - quant_b4)) / 2
let loop_max = (loop_max + error_b4 + abs(loop_max - error_b4)) / 2
let loop_min = (loop_min + error_b4 - abs(loop_min - error_b4)) / 2
print phase_b4_ps run_b4_ps ideal_b4 read_b4 quant_b4 needed_b4 error_b4 fired_b4
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold5 - close5) + (close5 - clkin5) - (close5 - fbb5) - (fbb5 - fbbin5) - (qmux5 - close5)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b5_ps = 1e12 * (fbb5 - close5)
let run_b5_ps = 1e12 * (frz5 - launch5)
let ideal_b5 = (frz5 - launch5) / tu
let read_b5 = floor(count5 + 0.5)
let quant_b5 = read_b5 - ideal_b5
let needed_b5 = read_b5 - residual / tu
let error_b5 = residual / tu
let fired_b5 = floor(fired5 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b5 + abs(quant_max - quant_b5)) / 2
let quant_min = (quant_min + quant_b5 - abs(quant_min - quant_b5)) / 2
let loop_max = (loop_max + error_b5 + abs(loop_max - error_b5)) / 2
let loop_min = (loop_min + error_b5 - abs(loop_min - error_b5)) / 2
print phase_b5_ps run_b5_ps ideal_b5 read_b5 quant_b5 needed_b5 error_b5 fired_b5
* the held path's error against the MUX path, wrapped into one period
let residual = (qhold6 - close6) + (close6 - clkin6) - (close6 - fbb6) - (fbb6 - fbbin6) - (qmux6 - close6)
let residual = residual - period * floor(residual / period + 0.5)
let phase_b6_ps = 1e12 * (fbb6 - close6)
let run_b6_ps = 1e12 * (frz6 - launch6)
let ideal_b6 = (frz6 - launch6) / tu
let read_b6 = floor(count6 + 0.5)
let quant_b6 = read_b6 - ideal_b6
let needed_b6 = read_b6 - residual / tu
let error_b6 = residual / tu
let fired_b6 = floor(fired6 / v(vpwr)[0] + 0.5)
let quant_max = (quant_max + quant_b6 + abs(quant_max - quant_b6)) / 2
let quant_min = (quant_min + quant_b6 - abs(quant_min - quant_b6)) / 2
let loop_max = (loop_max + error_b6 + abs(loop_max - error_b6)) / 2
let loop_min = (loop_min + error_b6 - abs(loop_min - error_b6)) / 2
print phase_b6_ps run_b6_ps ideal_b6 read_b6 quant_b6 needed_b6 error_b6 fired_b6
let quant_error_max_b = quant_max
let quant_error_min_b = quant_min
let acq_error_max_b = loop_max
let acq_error_min_b = loop_min
print quant_error_max_b quant_error_min_b acq_error_max_b acq_error_min_b
quit
.endc

.end
