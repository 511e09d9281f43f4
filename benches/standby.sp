Standby: supply current of the analog blocks with PD asserted, clocks stopped, codes held, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"

.options klu

* SUPPLIES
* The blocks are connected as in cells/dll.sp, with a supply source for each group so that the
* current can be split. The logic levels come from their own source, which is not counted.
vdd_rx vpwr_rx 0 {vdd}
vdd_div vpwr_div 0 {vdd}
vdd_acq vpwr_acq 0 {vdd}
vdd_out vpwr_out 0 {vdd}
vdd_rep vpwr_rep 0 {vdd}
vddl vddl 0 {vdd}
vdd_logic vpwr_logic 0 {vdd}

* STOPPED CLOCK
* CK low and CKB high, through the source impedance
vckp ck_src 0 0.5
vckn ckb_src 0 1.0
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p

* LOGIC OUTPUTS
* PD asserted, divider out of reset, no request, no load, fine code 16 and count 16 held
vpd pd 0 {vdd}
vrstn rstn 0 {vdd}
vacq acqreq 0 0
vld ld 0 0
vc4 c4 0 {vdd}

* RECEIVERS AND CLOCK BUFFERS
xrxt ck ckb ref pd vpwr_rx 0 rx
xrxb ckb ck rxb pd vpwr_rx 0 rx
xrxr repp repn fb pd vpwr_rx 0 rx
xbuft ref iclk vpwr_rx 0 clkbuf
xbufb rxb iclkb vpwr_rx 0 clkbuf
xbufr fb fbb vpwr_rx 0 clkbuf wp=5.33 wn=2
xdet ref fb iclk early vpwr_rx 0 det
xdetdummy rxb 0 iclkb earlydummy vpwr_rx 0 det

* DIVIDER AND SEQUENCER
xdiv iclk iclkb rstn acqreq fwd bwd lclk sel sumhold hold win vpwr_div 0 div

* LINES
xvreg vddl vreg 0 vreg
xliner a0r a32r fe feb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclk iclkb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vreg 0 line
xlinef a0f a32f 0 vpwr_acq
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclkb iclk
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31
+ vreg 0 line

* ACQUISITION
xcapture
+ fired s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ a32r hold ld
+ vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic vpwr_logic 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ ovf fe feb vpwr_acq 0 capture
* An operating point leaves the count latches and the launch latches undecided, some at mid-rail,
* so the held states are given as initial conditions and the current is taken after 20 ns.
.ic v(xcapture.x_0)={vdd} v(xcapture.x_1)={vdd} v(xcapture.x_2)={vdd} v(xcapture.x_3)={vdd} v(xcapture.x_4)={vdd} v(xcapture.x_5)={vdd} v(xcapture.x_6)={vdd} v(xcapture.x_7)={vdd} v(xcapture.x_8)={vdd} v(xcapture.x_9)={vdd} v(xcapture.x_10)={vdd} v(xcapture.x_11)={vdd} v(xcapture.x_12)={vdd} v(xcapture.x_13)={vdd} v(xcapture.x_14)={vdd} v(xcapture.x_15)={vdd} v(xcapture.x_16)={vdd}
.ic v(xcapture.x_17)=0 v(xcapture.x_18)=0 v(xcapture.x_19)=0 v(xcapture.x_20)=0 v(xcapture.x_21)=0 v(xcapture.x_22)=0 v(xcapture.x_23)=0 v(xcapture.x_24)=0 v(xcapture.x_25)=0 v(xcapture.x_26)=0 v(xcapture.x_27)=0 v(xcapture.x_28)=0 v(xcapture.x_29)=0 v(xcapture.x_30)=0 v(xcapture.x_31)=0
.ic v(xlaunch.latched)={vdd} v(xlaunch.xcore.keep)=0 v(xlaunchdummy.latched)={vdd} v(xlaunchdummy.xcore.keep)=0
xlaunch fbb win hold a0r fired vpwr_acq 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr_acq 0 launch

* OUTPUT PATH
xsum a0r a0f iclk sel sumhold q vpwr_out 0 sum
xfine q fout 0 0 0 0 c4 vpwr_out 0 fine
xsplit fout outt outb vpwr_out 0 split
xoutt outt dllclkt vpwr_out 0 outbuf
xoutb outb dllclkb vpwr_out 0 outbuf
xreplica outt repp repn vpwr_rep 0 replica

.tran 100p 20n

.control
run
meas tran i_rx avg i(vdd_rx) from=15n to=20n
meas tran i_div avg i(vdd_div) from=15n to=20n
meas tran i_acq avg i(vdd_acq) from=15n to=20n
meas tran i_out avg i(vdd_out) from=15n to=20n
meas tran i_rep avg i(vdd_rep) from=15n to=20n
meas tran i_vreg avg i(vddl) from=15n to=20n
meas tran vreg_v avg v(vreg) from=15n to=20n
let rx_ua = -1e6 * i_rx
let div_ua = -1e6 * i_div
let acq_ua = -1e6 * i_acq
let out_ua = -1e6 * i_out
let replica_ua = -1e6 * i_rep
let vreg_ua = -1e6 * i_vreg
let idd_ua = rx_ua + div_ua + acq_ua + out_ua + replica_ua + vreg_ua
print idd_ua vreg_ua replica_ua rx_ua div_ua acq_ua out_ua vreg_v
quit
.endc

.end
