Blocks: open loop at count @COUNT@ with fine code 16, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"
.include "@ROOT@/benches/blocks_count.inc"

* CLOCK AND SUPPLIES
.param tck=@TCK@ t_ck0=200p line_count=@COUNT@ t_open=@OPEN@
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
xrxt ck ckb ref pd vpwr 0 rx
xrxb ckb ck rxb pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf
xbufb rxb iclkb vpwr 0 clkbuf
xdet ref fb iclk early vpwr 0 det
xdetdummy rxb 0 iclkb earlyb vpwr 0 det
xvreg vddl vreg_out 0 vreg
vline vreg_out vreg 0
.ic v(xvreg.gate)={vdd} v(vreg)=@VREG@

* RISE AND FALL LINES
* Both lines are whole, so ICLK and ICLKB carry all of the loop's entry gates. The divider's clock
* inputs are left out because at tt they moved the count-4 error by 2 ps and made the deck 1.7 times
* slower.
xprcount prt0 prt1 prt2 prt3 prt4 prt5 prt6 prt7 prt8 prt9 prt10 prt11 prt12 prt13 prt14 prt15 prt16
+ prt17 prt18 prt19 prt20 prt21 prt22 prt23 prt24 prt25 prt26 prt27 prt28 prt29 prt30 prt31 prtb0
+ prtb1 prtb2 prtb3 prtb4 prtb5 prtb6 prtb7 prtb8 prtb9 prtb10 prtb11 prtb12 prtb13 prtb14 prtb15
+ prtb16 prtb17 prtb18 prtb19 prtb20 prtb21 prtb22 prtb23 prtb24 prtb25 prtb26 prtb27 prtb28 prtb29
+ prtb30 prtb31 count32 count={line_count}
xpr pra0 pra32 0 vpwr prt0 prt1 prt2 prt3 prt4 prt5 prt6 prt7 prt8 prt9 prt10 prt11 prt12 prt13
+ prt14 prt15 prt16 prt17 prt18 prt19 prt20 prt21 prt22 prt23 prt24 prt25 prt26 prt27 prt28 prt29
+ prt30 prt31 prtb0 prtb1 prtb2 prtb3 prtb4 prtb5 prtb6 prtb7 prtb8 prtb9 prtb10 prtb11 prtb12
+ prtb13 prtb14 prtb15 prtb16 prtb17 prtb18 prtb19 prtb20 prtb21 prtb22 prtb23 prtb24 prtb25 prtb26
+ prtb27 prtb28 prtb29 prtb30 prtb31 iclk iclkb prs0 prs1 prs2 prs3 prs4 prs5 prs6 prs7 prs8 prs9
+ prs10 prs11 prs12 prs13 prs14 prs15 prs16 prs17 prs18 prs19 prs20 prs21 prs22 prs23 prs24 prs25
+ prs26 prs27 prs28 prs29 prs30 prs31 vreg 0 line
xprlaunch 0 0 0 pra0 prfired vpwr 0 launch
xpfcount pft0 pft1 pft2 pft3 pft4 pft5 pft6 pft7 pft8 pft9 pft10 pft11 pft12 pft13 pft14 pft15 pft16
+ pft17 pft18 pft19 pft20 pft21 pft22 pft23 pft24 pft25 pft26 pft27 pft28 pft29 pft30 pft31 pftb0
+ pftb1 pftb2 pftb3 pftb4 pftb5 pftb6 pftb7 pftb8 pftb9 pftb10 pftb11 pftb12 pftb13 pftb14 pftb15
+ pftb16 pftb17 pftb18 pftb19 pftb20 pftb21 pftb22 pftb23 pftb24 pftb25 pftb26 pftb27 pftb28 pftb29
+ pftb30 pftb31 count32 count={line_count}
xpf pfa0 pfa32 0 vpwr pft0 pft1 pft2 pft3 pft4 pft5 pft6 pft7 pft8 pft9 pft10 pft11 pft12 pft13
+ pft14 pft15 pft16 pft17 pft18 pft19 pft20 pft21 pft22 pft23 pft24 pft25 pft26 pft27 pft28 pft29
+ pft30 pft31 pftb0 pftb1 pftb2 pftb3 pftb4 pftb5 pftb6 pftb7 pftb8 pftb9 pftb10 pftb11 pftb12
+ pftb13 pftb14 pftb15 pftb16 pftb17 pftb18 pftb19 pftb20 pftb21 pftb22 pftb23 pftb24 pftb25 pftb26
+ pftb27 pftb28 pftb29 pftb30 pftb31 iclkb iclk pfs0 pfs1 pfs2 pfs3 pfs4 pfs5 pfs6 pfs7 pfs8 pfs9
+ pfs10 pfs11 pfs12 pfs13 pfs14 pfs15 pfs16 pfs17 pfs18 pfs19 pfs20 pfs21 pfs22 pfs23 pfs24 pfs25
+ pfs26 pfs27 pfs28 pfs29 pfs30 pfs31 vreg 0 line
xpflaunch 0 0 0 pfa0 pffired vpwr 0 launch

* OUTPUT PATH AND REPLICA
* SEL and HOLD rise where the open-loop record ends, in an ICLK low phase, and the model fit times the
* MUX path on the cycles after it. An open loop alone stops there.
vsel sel 0 pwl(0 0 {t_open} 0 {t_open+50p} {vdd})
xsum pra0 pfa0 iclk sel sel q vpwr 0 sum
vc4 c4 0 {vdd}
xfine q fout 0 0 0 0 c4 vpwr 0 fine
xsplit fout outt outb vpwr 0 split
xoutt outt dllclkt vpwr 0 outbuf
xoutb outb dllclkb vpwr 0 outbuf
xreplica outt repp repn vpwr 0 replica
xrxr repp repn fb pd vpwr 0 rx
xbufr fb fbb vpwr 0 clkbuf wp=5.33 wn=2

* ANALYSIS
.options klu
.tran 2p @STOP@ 0 {tck/@STEPS@}
.meas tran line_current avg i(vline) from={t_open-2*tck} to={t_open}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ck) v(ckb) v(ref) v(iclk) v(pra0) v(q) v(fout) v(dllclkt) v(repp) v(repn) v(fb) v(fbb) i(vline)
run
wrdata @NAME@.dat v(ck) v(ckb) v(ref) v(iclk) v(pra0) v(q) v(fout) v(dllclkt) v(repp) v(repn) v(fb) v(fbb)
quit
.endc

.end
