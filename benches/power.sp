lemur-strobe analog power at 800 MHz: the whole output path in hold, open loop at the operating count
.include ../cells/line.sp

.options method=trap klu
.param tck=1.25n
.param t_ck0=200p
.param t_run=20n
* The corner is told by its supply. Operating counts at 800 MHz: 10 at tt, 4 at ss_hot and ff_cold.
* VREG starts where the follower carries the lines' current at that count (1.642 V at tt, from the
* regulator's DC curve), so the plate neither gives up nor takes charge through the window.
.param count={abs(vdd-1.8) < 0.01 ? 10 : 4}
.param vreg_start={abs(vdd-1.8) < 0.01 ? 1.642 : vdd-0.2}

* SUPPLIES
* Each group of blocks has its own VDD source, so the power splits by block. vprobe carries the whole
* line current, so the VREG load is read without the charge that the 130 pF decoupling plate gives
* up or takes back while VREG settles. vpwr is left with the fall line's static FEB.
vdd vpwr 0 {vdd}
vddrx vdd_rx 0 {vdd}
vddclkbuf vdd_clkbuf 0 {vdd}
vdddet vdd_det 0 {vdd}
vdddiv vdd_div 0 {vdd}
vddcapture vdd_capture 0 {vdd}
vddsum vdd_sum 0 {vdd}
vddoutbuf vdd_outbuf 0 {vdd}
vddreplica vdd_replica 0 {vdd}
vddl vddl 0 {vdd}
vprobe vreg_out vreg 0

* CK INPUTS
* SSTL levels through the pad and its source resistance
vckp ck_src 0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckn ckb_src 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p

* CONTROLS
* The divider leaves reset after two cycles and no acquisition is asked for, so SEL and HOLD stay low.
* Fine code 27, where the tt loop settles
vpd pd 0 0
vrstn rstn 0 pwl(0 0 2.3n 0 2.35n {vdd})
vacq acqreq 0 0
vld ld 0 0
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}

* HELD COUNT
* Both lines take the same thermometer, from static sources in place of the capture outputs.
vt0 t0 0 {vdd*(0<=count)}
vtb0 tb0 0 {vdd*(0>count)}
vt1 t1 0 {vdd*(1<=count)}
vtb1 tb1 0 {vdd*(1>count)}
vt2 t2 0 {vdd*(2<=count)}
vtb2 tb2 0 {vdd*(2>count)}
vt3 t3 0 {vdd*(3<=count)}
vtb3 tb3 0 {vdd*(3>count)}
vt4 t4 0 {vdd*(4<=count)}
vtb4 tb4 0 {vdd*(4>count)}
vt5 t5 0 {vdd*(5<=count)}
vtb5 tb5 0 {vdd*(5>count)}
vt6 t6 0 {vdd*(6<=count)}
vtb6 tb6 0 {vdd*(6>count)}
vt7 t7 0 {vdd*(7<=count)}
vtb7 tb7 0 {vdd*(7>count)}
vt8 t8 0 {vdd*(8<=count)}
vtb8 tb8 0 {vdd*(8>count)}
vt9 t9 0 {vdd*(9<=count)}
vtb9 tb9 0 {vdd*(9>count)}
vt10 t10 0 {vdd*(10<=count)}
vtb10 tb10 0 {vdd*(10>count)}
vt11 t11 0 {vdd*(11<=count)}
vtb11 tb11 0 {vdd*(11>count)}
vt12 t12 0 {vdd*(12<=count)}
vtb12 tb12 0 {vdd*(12>count)}
vt13 t13 0 {vdd*(13<=count)}
vtb13 tb13 0 {vdd*(13>count)}
vt14 t14 0 {vdd*(14<=count)}
vtb14 tb14 0 {vdd*(14>count)}
vt15 t15 0 {vdd*(15<=count)}
vtb15 tb15 0 {vdd*(15>count)}
vt16 t16 0 {vdd*(16<=count)}
vtb16 tb16 0 {vdd*(16>count)}
vt17 t17 0 {vdd*(17<=count)}
vtb17 tb17 0 {vdd*(17>count)}
vt18 t18 0 {vdd*(18<=count)}
vtb18 tb18 0 {vdd*(18>count)}
vt19 t19 0 {vdd*(19<=count)}
vtb19 tb19 0 {vdd*(19>count)}
vt20 t20 0 {vdd*(20<=count)}
vtb20 tb20 0 {vdd*(20>count)}
vt21 t21 0 {vdd*(21<=count)}
vtb21 tb21 0 {vdd*(21>count)}
vt22 t22 0 {vdd*(22<=count)}
vtb22 tb22 0 {vdd*(22>count)}
vt23 t23 0 {vdd*(23<=count)}
vtb23 tb23 0 {vdd*(23>count)}
vt24 t24 0 {vdd*(24<=count)}
vtb24 tb24 0 {vdd*(24>count)}
vt25 t25 0 {vdd*(25<=count)}
vtb25 tb25 0 {vdd*(25>count)}
vt26 t26 0 {vdd*(26<=count)}
vtb26 tb26 0 {vdd*(26>count)}
vt27 t27 0 {vdd*(27<=count)}
vtb27 tb27 0 {vdd*(27>count)}
vt28 t28 0 {vdd*(28<=count)}
vtb28 tb28 0 {vdd*(28>count)}
vt29 t29 0 {vdd*(29<=count)}
vtb29 tb29 0 {vdd*(29>count)}
vt30 t30 0 {vdd*(30<=count)}
vtb30 tb30 0 {vdd*(30>count)}
vt31 t31 0 {vdd*(31<=count)}
vtb31 tb31 0 {vdd*(31>count)}

* RECEIVERS AND CLOCK BUFFERS
xrxt ck ckb ref pd vdd_rx 0 rx
xrxb ckb ck rxb pd vdd_rx 0 rx
xrxr repp repn fb pd vdd_rx 0 rx
xbuft ref iclk vdd_clkbuf 0 clkbuf
xbufb rxb iclkb vdd_clkbuf 0 clkbuf
xbufr fb fbb vdd_clkbuf 0 clkbuf wp=5.33 wn=2

* DETECTOR
xdet ref fb iclk early vdd_det 0 det
xdetdummy rxb 0 iclkb earlydummy vdd_det 0 det

* DIVIDER
xdiv iclk iclkb rstn acqreq fwd bwd lclk sel sumhold hold win vdd_div 0 div

* LINES
xvreg vddl vreg_out 0 vreg
xliner a0r a32r fe feb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclk iclkb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vreg 0 line
xlinef a0f a32f 0 vpwr
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclkb iclk
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31
+ vreg 0 line

* ACQUISITION LOADS
* The capture's outputs go to their own nodes, so it loads the sense outputs, A32 and HOLD as in
* the loop while the sources hold the count.
xcapture fired s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ a32r hold ld
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ctb8 ctb9 ctb10 ctb11 ctb12 ctb13 ctb14 ctb15 ctb16 ctb17 ctb18 ctb19 ctb20 ctb21 ctb22 ctb23 ctb24 ctb25 ctb26 ctb27 ctb28 ctb29 ctb30 ctb31
+ ovf fe feb vdd_capture 0 capture
xlaunch fbb win hold a0r fired vdd_capture 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vdd_capture 0 launch

* OUTPUT PATH
xsum a0r a0f iclk sel sumhold q vdd_sum 0 sum
xfine q fout c0 c1 c2 c3 c4 vdd_sum 0 fine
xsplit fout outt outb vdd_outbuf 0 split
xoutt outt dllclkt vdd_outbuf 0 outbuf
xoutb outb dllclkb vdd_outbuf 0 outbuf
xreplica outt repp repn vdd_replica 0 replica

.ic v(xvreg.gate)={vdd} v(vreg)={vreg_start}
.tran 2p {t_run} 0 4p

* WINDOW
* the last eight cycles, whole CK periods
.param t_from={t_run-8*tck}
.meas tran i_rx avg i(vddrx) from={t_from} to={t_run}
.meas tran i_clkbuf avg i(vddclkbuf) from={t_from} to={t_run}
.meas tran i_det avg i(vdddet) from={t_from} to={t_run}
.meas tran i_div avg i(vdddiv) from={t_from} to={t_run}
.meas tran i_capture avg i(vddcapture) from={t_from} to={t_run}
.meas tran i_sum avg i(vddsum) from={t_from} to={t_run}
.meas tran i_outbuf avg i(vddoutbuf) from={t_from} to={t_run}
.meas tran i_replica avg i(vddreplica) from={t_from} to={t_run}
.meas tran idd avg i(vdd) from={t_from} to={t_run}
.meas tran iline avg i(vprobe) from={t_from} to={t_run}
.meas tran ivddl avg i(vddl) from={t_from} to={t_run}
.meas tran vreg_v avg v(vreg) from={t_from} to={t_run}
.meas tran vreg_start find v(vreg) at={t_from}
.meas tran vreg_end find v(vreg) at={t_run}
.meas tran sel_max max v(sel) from={t_from} to={t_run}
.meas tran hold_max max v(hold) from={t_from} to={t_run}

* Every output must still be toggling at the end of the window.
.meas tran t_dllclkt when v(dllclkt)={vdd/2} rise=8 td={t_from}
.meas tran t_dllclkb when v(dllclkb)={vdd/2} fall=8 td={t_from}
.meas tran t_fb when v(fb)={vdd/2} rise=8 td={t_from}
.meas tran t_a0r when v(a0r)={(vdd-0.2)/2} rise=8 td={t_from}
.meas tran t_a0f when v(a0f)={(vdd-0.2)/2} rise=8 td={t_from}

* FIGURES
* In steady state VDDL carries the line current and the regulator's 80 kohm bleeder. power_raw_mw
* is the loop's reading, straight from both supplies, and differs by what the plate gives up.
.param r_bleed=80k
.meas tran held_count param='count'
.meas tran power_rx_mw param='-i_rx*vdd*1e3'
.meas tran power_clkbuf_mw param='-i_clkbuf*vdd*1e3'
.meas tran power_det_mw param='-i_det*vdd*1e3'
.meas tran power_div_mw param='-i_div*vdd*1e3'
.meas tran power_capture_mw param='-i_capture*vdd*1e3'
.meas tran power_sum_mw param='-i_sum*vdd*1e3'
.meas tran power_outbuf_mw param='-i_outbuf*vdd*1e3'
.meas tran power_replica_mw param='-i_replica*vdd*1e3'
.meas tran power_vdd_mw param='-(idd+i_rx+i_clkbuf+i_det+i_div+i_capture+i_sum+i_outbuf+i_replica)*vdd*1e3'
.meas tran power_vddl_mw param='(iline+vreg_v/r_bleed)*vdd*1e3'
.meas tran power_mw param='power_vdd_mw+power_vddl_mw'
.meas tran power_raw_mw param='power_vdd_mw-ivddl*vdd*1e3'
.meas tran vreg_drift_mv param='(vreg_end-vreg_start)*1e3'

.end
