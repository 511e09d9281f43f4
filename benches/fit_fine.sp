Model fit: fine bank over codes 0 to 31, @CORNER@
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

* RECEIVER AND BUFFER
* The MUX path takes ICLK alone, so RX_B and its buffer are left out.
xrxt ck ckb ref pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf

* SUM IN MUX MODE, FINE BANK
* Each code holds two cycles, set a quarter cycle after a CK rise, away from the code latch at the
* output fall.
vhi hi 0 {vdd}
xsum 0 0 iclk hi hi q vpwr 0 sum
xfine q fout c0 c1 c2 c3 c4 vpwr 0 fine
xsplit fout outt outb vpwr 0 split
@CODES@

* ANALYSIS
* Against a 4 ps limit the 8 ps limit moved no code's delay by more than 0.13 ps at tt.
.tran 2p @STOP@ 0 8p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(q) v(fout)
run
wrdata fit_fine.dat v(q) v(fout)
quit
.endc

.end
