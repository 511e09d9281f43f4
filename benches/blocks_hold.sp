Blocks: rise line held at count 31, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"
.include "@ROOT@/benches/blocks_count.inc"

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
vpd pd 0 0

* RECEIVERS, BUFFERS AND REGULATOR
* The detector and its dummy load RX_T and RX_B as in the loop.
xrxt ck ckb ref pd vpwr 0 rx
xrxb ckb ck rxb pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf
xbufb rxb iclkb vpwr 0 clkbuf
xdet ref 0 iclk early vpwr 0 det
xdetdummy rxb 0 iclkb earlyb vpwr 0 det
xvreg vddl vreg 0 vreg
.ic v(xvreg.gate)={vdd} v(vreg)=@VREG@

* WHOLE LINE AT COUNT 31
xfullcount fullt0 fullt1 fullt2 fullt3 fullt4 fullt5 fullt6 fullt7 fullt8 fullt9 fullt10 fullt11
+ fullt12 fullt13 fullt14 fullt15 fullt16 fullt17 fullt18 fullt19 fullt20 fullt21 fullt22 fullt23
+ fullt24 fullt25 fullt26 fullt27 fullt28 fullt29 fullt30 fullt31 fulltb0 fulltb1 fulltb2 fulltb3
+ fulltb4 fulltb5 fulltb6 fulltb7 fulltb8 fulltb9 fulltb10 fulltb11 fulltb12 fulltb13 fulltb14
+ fulltb15 fulltb16 fulltb17 fulltb18 fulltb19 fulltb20 fulltb21 fulltb22 fulltb23 fulltb24 fulltb25
+ fulltb26 fulltb27 fulltb28 fulltb29 fulltb30 fulltb31 count32 count=31
xfull fulla0 fulla32 0 vpwr fullt0 fullt1 fullt2 fullt3 fullt4 fullt5 fullt6 fullt7 fullt8 fullt9
+ fullt10 fullt11 fullt12 fullt13 fullt14 fullt15 fullt16 fullt17 fullt18 fullt19 fullt20 fullt21
+ fullt22 fullt23 fullt24 fullt25 fullt26 fullt27 fullt28 fullt29 fullt30 fullt31 fulltb0 fulltb1
+ fulltb2 fulltb3 fulltb4 fulltb5 fulltb6 fulltb7 fulltb8 fulltb9 fulltb10 fulltb11 fulltb12
+ fulltb13 fulltb14 fulltb15 fulltb16 fulltb17 fulltb18 fulltb19 fulltb20 fulltb21 fulltb22 fulltb23
+ fulltb24 fulltb25 fulltb26 fulltb27 fulltb28 fulltb29 fulltb30 fulltb31 iclk iclkb fulls0 fulls1
+ fulls2 fulls3 fulls4 fulls5 fulls6 fulls7 fulls8 fulls9 fulls10 fulls11 fulls12 fulls13 fulls14
+ fulls15 fulls16 fulls17 fulls18 fulls19 fulls20 fulls21 fulls22 fulls23 fulls24 fulls25 fulls26
+ fulls27 fulls28 fulls29 fulls30 fulls31 vreg 0 line
xfulllaunch 0 0 0 fulla0 fullfired vpwr 0 launch

* FALL LINE AT COUNT 0
* One line16 stands for the fall line, whose upper half is idle at this count.
xzerocount zerot0 zerot1 zerot2 zerot3 zerot4 zerot5 zerot6 zerot7 zerot8 zerot9 zerot10 zerot11
+ zerot12 zerot13 zerot14 zerot15 zerot16 zerotb0 zerotb1 zerotb2 zerotb3 zerotb4 zerotb5 zerotb6
+ zerotb7 zerotb8 zerotb9 zerotb10 zerotb11 zerotb12 zerotb13 zerotb14 zerotb15 zerotb16 count17
+ count=0
xzero zeroa0 zeroa16 0 vpwr zerot0 zerot1 zerot2 zerot3 zerot4 zerot5 zerot6 zerot7 zerot8 zerot9
+ zerot10 zerot11 zerot12 zerot13 zerot14 zerot15 zerot16 zerotb0 zerotb1 zerotb2 zerotb3 zerotb4
+ zerotb5 zerotb6 zerotb7 zerotb8 zerotb9 zerotb10 zerotb11 zerotb12 zerotb13 zerotb14 zerotb15
+ zerotb16 iclkb iclk zeros0 zeros1 zeros2 zeros3 zeros4 zeros5 zeros6 zeros7 zeros8 zeros9 zeros10
+ zeros11 zeros12 zeros13 zeros14 zeros15 vreg 0 line16
xzerolaunch 0 0 0 zeroa0 zerofired vpwr 0 launch

* SUM AND FINE LOADS
xsum fulla0 zeroa0 0 0 0 sumq vpwr 0 sum
xfine sumq fineq 0 0 0 0 0 vpwr 0 fine

* ANALYSIS
* The backward unit is timed over units 24 to 8. Both nodes see every edge from the start, so the
* ninth crossing at each is the same edge.
.options klu
.tran 2p {7.2*tck} 0 {tck/@STEPS@}
.meas tran bwd_24 when v(xfull.xsecond.a8)={vdd/2-0.1} cross=9
.meas tran bwd_8 when v(xfull.xfirst.a8)={vdd/2-0.1} cross=9
.meas tran vreg_v avg v(vreg) from={3.2*tck} to={7.2*tck}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(iclk) v(fulla0) v(xfull.xsecond.a8) v(xfull.xfirst.a8) v(vreg)
run
wrdata hold.dat v(iclk) v(fulla0)
quit
.endc

.end
