Model fit: detector decisions at FB skews around zero, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"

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

* DETECTORS
* One detector for each skew, each with its own receivers and buffer loads as in the loop.
@DETECTORS@

* ANALYSIS
* The skews lie 4 ps apart, and a 4 ps limit times them within 0.02 ps of a 2 ps one.
.options klu
.tran 1p @STOP@ 0 4p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save @COLUMNS@
run
wrdata fit_det.dat @COLUMNS@
quit
.endc

.end
