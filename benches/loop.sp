Loop: whole DLL on transistors from preset codes, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"
.include "@ROOT@/cells/dll.sp"

* CLOCK AND SUPPLIES
.param tck=@TCK@ t_ck0=200p
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}
vckp ck_src 0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckn ckb_src 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p

* RUN LENGTH
* The run's cycles follow the pre-roll, in which the codes stay at their presets.
.param preroll=@PREROLL@ cycles=@CYCLES@
.param t_pre={preroll*tck} t_end={t_ck0+(preroll+cycles)*tck}

* RESET
* The divider leaves reset on its first ICLK rise after RSTN rises. The logic needs a real falling edge
* on its reset, so RSTL is a pulse that starts after time 0. Both end after the pre-roll.
vrstn rstn 0 pwl(0 0 {t_pre+250p} 0 {t_pre+300p} {vdd})
vrstl rstl 0 pwl(0 {vdd} 20p {vdd} 30p 0 {t_pre+100p} 0 {t_pre+110p} {vdd})

* DLL
xdll ck ckb dllclkt dllclkb rstn acqreq pd ld c0 c1 c2 c3 c4 td0 td1 td2 td3 td4 td5 td6 td7 td8 td9
+ td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28
+ td29 td30 td31 lclk early ovf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vpwr vddl 0 dll

* CONTROL LOGIC
* dll_ctrl runs in Icarus through d_cosim, compiled with the start parameters of this run. The vectors
* follow the module's port order, inputs then outputs, with every bus MSB first.
aadc [lclk rstl early ovf t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [dlclk drstl dearly dovf dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18
+ dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_logic
actrl [dlclk drstl dearly dovf dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18
+ dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow]
+ [dacq dc4 dc3 dc2 dc1 dc0 dld dtd31 dtd30 dtd29 dtd28 dtd27 dtd26 dtd25 dtd24 dtd23 dtd22 dtd21
+ dtd20 dtd19 dtd18 dtd17 dtd16 dtd15 dtd14 dtd13 dtd12 dtd11 dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4
+ dtd3 dtd2 dtd1 dtd0 dpd dlock dcalfail ds2 ds1 ds0
+ drd7 drd6 drd5 drd4 drd3 drd2 drd1 drd0] ctrl
* STBY, the register address, data and write enable are held low; the register read port is left open.
alow dlow low_level
.model low_level d_pulldown
adac [dacq dc4 dc3 dc2 dc1 dc0 dld dtd31 dtd30 dtd29 dtd28 dtd27 dtd26 dtd25 dtd24 dtd23 dtd22 dtd21
+ dtd20 dtd19 dtd18 dtd17 dtd16 dtd15 dtd14 dtd13 dtd12 dtd11 dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4
+ dtd3 dtd2 dtd1 dtd0 dpd dlock dcalfail ds2 ds1 ds0]
+ [acqreq c4 c3 c2 c1 c0 ld td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18
+ td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 pd lock calfail s2
+ s1 s0] to_analog
.model ctrl d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* PRESETS
* The capture latches hold the preset count, and the regulator and its filter start at their settled
* levels because 130 pF would not settle within the run.
.param preset_count=@COUNT@ preset_vreg=@VREG@
.ic v(xdll.xvreg.gate)={vdd} v(xdll.vreg)={preset_vreg}
.ic v(xdll.xcapture.x_0)={preset_count >= 0 ? vdd : 0}
.ic v(xdll.xcapture.x_1)={preset_count >= 1 ? vdd : 0}
.ic v(xdll.xcapture.x_2)={preset_count >= 2 ? vdd : 0}
.ic v(xdll.xcapture.x_3)={preset_count >= 3 ? vdd : 0}
.ic v(xdll.xcapture.x_4)={preset_count >= 4 ? vdd : 0}
.ic v(xdll.xcapture.x_5)={preset_count >= 5 ? vdd : 0}
.ic v(xdll.xcapture.x_6)={preset_count >= 6 ? vdd : 0}
.ic v(xdll.xcapture.x_7)={preset_count >= 7 ? vdd : 0}
.ic v(xdll.xcapture.x_8)={preset_count >= 8 ? vdd : 0}
.ic v(xdll.xcapture.x_9)={preset_count >= 9 ? vdd : 0}
.ic v(xdll.xcapture.x_10)={preset_count >= 10 ? vdd : 0}
.ic v(xdll.xcapture.x_11)={preset_count >= 11 ? vdd : 0}
.ic v(xdll.xcapture.x_12)={preset_count >= 12 ? vdd : 0}
.ic v(xdll.xcapture.x_13)={preset_count >= 13 ? vdd : 0}
.ic v(xdll.xcapture.x_14)={preset_count >= 14 ? vdd : 0}
.ic v(xdll.xcapture.x_15)={preset_count >= 15 ? vdd : 0}
.ic v(xdll.xcapture.x_16)={preset_count >= 16 ? vdd : 0}
.ic v(xdll.xcapture.x_17)={preset_count >= 17 ? vdd : 0}
.ic v(xdll.xcapture.x_18)={preset_count >= 18 ? vdd : 0}
.ic v(xdll.xcapture.x_19)={preset_count >= 19 ? vdd : 0}
.ic v(xdll.xcapture.x_20)={preset_count >= 20 ? vdd : 0}
.ic v(xdll.xcapture.x_21)={preset_count >= 21 ? vdd : 0}
.ic v(xdll.xcapture.x_22)={preset_count >= 22 ? vdd : 0}
.ic v(xdll.xcapture.x_23)={preset_count >= 23 ? vdd : 0}
.ic v(xdll.xcapture.x_24)={preset_count >= 24 ? vdd : 0}
.ic v(xdll.xcapture.x_25)={preset_count >= 25 ? vdd : 0}
.ic v(xdll.xcapture.x_26)={preset_count >= 26 ? vdd : 0}
.ic v(xdll.xcapture.x_27)={preset_count >= 27 ? vdd : 0}
.ic v(xdll.xcapture.x_28)={preset_count >= 28 ? vdd : 0}
.ic v(xdll.xcapture.x_29)={preset_count >= 29 ? vdd : 0}
.ic v(xdll.xcapture.x_30)={preset_count >= 30 ? vdd : 0}
.ic v(xdll.xcapture.x_31)={preset_count >= 31 ? vdd : 0}
.ic v(xdll.xcapture.x_32)=0

* ANALYSIS
* Most time steps sit at the cap of 200 a cycle, so the cap sets the run time. It holds the delays: at
* tck/140 every replica and output edge came 0.5 to 1.4 ps later at tt (doc/failures.md).
* The Newton tolerances are eased (reltol twice, abstol 100 times and vntol 10 times the defaults) to
* save iterations. On the tt schematic run that moved no edge by more than 0.11 ps.
.options method=trap klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.tran 2p {t_end+10p} 0 {tck/200}

* Power is averaged over the last eight cycles, and the codes are read just before the end.
.meas tran idd_vdd avg i(vdd) from={t_end-8*tck} to={t_end}
.meas tran idd_vddl avg i(vddl) from={t_end-8*tck} to={t_end}
.meas tran code0 find v(c0) at={t_end-2p}
.meas tran code1 find v(c1) at={t_end-2p}
.meas tran code2 find v(c2) at={t_end-2p}
.meas tran code3 find v(c3) at={t_end-2p}
.meas tran code4 find v(c4) at={t_end-2p}
.meas tran count1 find v(t1) at={t_end-2p}
.meas tran count2 find v(t2) at={t_end-2p}
.meas tran count3 find v(t3) at={t_end-2p}
.meas tran count4 find v(t4) at={t_end-2p}
.meas tran count5 find v(t5) at={t_end-2p}
.meas tran count6 find v(t6) at={t_end-2p}
.meas tran count7 find v(t7) at={t_end-2p}
.meas tran count8 find v(t8) at={t_end-2p}
.meas tran count9 find v(t9) at={t_end-2p}
.meas tran count10 find v(t10) at={t_end-2p}
.meas tran count11 find v(t11) at={t_end-2p}
.meas tran count12 find v(t12) at={t_end-2p}
.meas tran count13 find v(t13) at={t_end-2p}
.meas tran count14 find v(t14) at={t_end-2p}
.meas tran count15 find v(t15) at={t_end-2p}
.meas tran count16 find v(t16) at={t_end-2p}
.meas tran count17 find v(t17) at={t_end-2p}
.meas tran count18 find v(t18) at={t_end-2p}
.meas tran count19 find v(t19) at={t_end-2p}
.meas tran count20 find v(t20) at={t_end-2p}
.meas tran count21 find v(t21) at={t_end-2p}
.meas tran count22 find v(t22) at={t_end-2p}
.meas tran count23 find v(t23) at={t_end-2p}
.meas tran count24 find v(t24) at={t_end-2p}
.meas tran count25 find v(t25) at={t_end-2p}
.meas tran count26 find v(t26) at={t_end-2p}
.meas tran count27 find v(t27) at={t_end-2p}
.meas tran count28 find v(t28) at={t_end-2p}
.meas tran count29 find v(t29) at={t_end-2p}
.meas tran count30 find v(t30) at={t_end-2p}
.meas tran count31 find v(t31) at={t_end-2p}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ck) v(ckb) v(dllclkt) v(dllclkb) v(xdll.repp) v(xdll.repn) v(xdll.sel) v(xdll.win) v(xdll.hold)
+ v(xdll.iclk) v(xdll.fbb) v(xdll.a0r) v(xdll.a0f) v(xdll.fired) v(xdll.fe) i(vdd) i(vddl) v(c0) v(c1) v(c2)
+ v(c3) v(c4) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27)
+ v(t28) v(t29) v(t30) v(t31)
run
rusage all
wrdata @NAME@.dat v(ck) v(ckb) v(dllclkt) v(dllclkb) v(xdll.repp) v(xdll.repn) v(xdll.sel) v(xdll.win)
+ v(xdll.hold) v(xdll.iclk) v(xdll.fbb) v(xdll.a0r) v(xdll.a0f) v(xdll.fired) v(xdll.fe) v(c0) v(c1) v(c2) v(c3) v(c4)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
+ v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
quit
.endc

.end
