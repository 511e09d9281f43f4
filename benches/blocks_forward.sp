Blocks: forward run of a line16, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/blocks_count.inc"

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}
xvreg vddl vreg 0 vreg
.ic v(xvreg.gate)={vdd} v(vreg)=@VREG@

* LINE IN FORWARD MODE
xfwdcount fwdt0 fwdt1 fwdt2 fwdt3 fwdt4 fwdt5 fwdt6 fwdt7 fwdt8 fwdt9 fwdt10 fwdt11 fwdt12 fwdt13
+ fwdt14 fwdt15 fwdt16 fwdtb0 fwdtb1 fwdtb2 fwdtb3 fwdtb4 fwdtb5 fwdtb6 fwdtb7 fwdtb8 fwdtb9 fwdtb10
+ fwdtb11 fwdtb12 fwdtb13 fwdtb14 fwdtb15 fwdtb16 count17 count=-1
xfwd fwda0 fwda16 vpwr 0 fwdt0 fwdt1 fwdt2 fwdt3 fwdt4 fwdt5 fwdt6 fwdt7 fwdt8 fwdt9 fwdt10 fwdt11
+ fwdt12 fwdt13 fwdt14 fwdt15 fwdt16 fwdtb0 fwdtb1 fwdtb2 fwdtb3 fwdtb4 fwdtb5 fwdtb6 fwdtb7 fwdtb8
+ fwdtb9 fwdtb10 fwdtb11 fwdtb12 fwdtb13 fwdtb14 fwdtb15 fwdtb16 0 0 fwds0 fwds1 fwds2 fwds3 fwds4
+ fwds5 fwds6 fwds7 fwds8 fwds9 fwds10 fwds11 fwds12 fwds13 fwds14 fwds15 vreg 0 line16

* LAUNCH
* HOLD rises early so the line settles to its idle pattern long before the launch at 3 ns. The run
* does not depend on the clock period.
vhold hold 0 pulse(0 {vdd} 0.1n 50p 50p 20n 40n)
vfbb fbb_src 0 pulse(0 {vdd} 3n 50p 50p 0.5n 20n)
xfbb fbb_src fbb vpwr 0 clkbuf wp=5.33 wn=2
xlaunch fbb hold hold fwda0 fired vpwr 0 launch

* ANALYSIS
.options klu
.tran 2p 6.5n 0 4p
.save v(xfwd.a4) v(xfwd.a12)
.meas tran fwd_4 when v(xfwd.a4)={vdd/2-0.1} cross=1 td=3n
.meas tran fwd_12 when v(xfwd.a12)={vdd/2-0.1} cross=1 td=3n

.end
