rx bench: RX_T, RX_B and RX_R on their loop loads at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/rx.sp
.include ../cells/clkbuf.sp
.include ../cells/det.sp
.include ../cells/fine.sp
.include ../cells/split.sp
.include ../cells/outbuf.sp
.include ../cells/replica.sp

.param tck=1.25n edge=100p cm=0.75 swing=0.25
.param tstart=1.5n tpath=0.9n

* ICLK LOAD
* 32 entry gates of the two lines at about 2.5 fF, the divider clock, one MUX input
* and about 32 fF of wire, 120 fF in all.
.subckt entry_gate IN VDD VSS
xp out IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn out IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends entry_gate

.subckt entry_gate8 IN VDD VSS
x1 IN VDD VSS entry_gate
x2 IN VDD VSS entry_gate
x3 IN VDD VSS entry_gate
x4 IN VDD VSS entry_gate
x5 IN VDD VSS entry_gate
x6 IN VDD VSS entry_gate
x7 IN VDD VSS entry_gate
x8 IN VDD VSS entry_gate
.ends entry_gate8

.subckt iclk_load IN VDD VSS
x1 IN VDD VSS entry_gate8
x2 IN VDD VSS entry_gate8
x3 IN VDD VSS entry_gate8
x4 IN VDD VSS entry_gate8
xpdiv div IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndiv div IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmux IN VDD VSS entry_gate
xcwire IN VSS sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
.ends iclk_load

* FBB LOAD
* launch flop clock and its wire, about 20 fF
.subckt fbb_load IN VDD VSS
x1 IN VDD VSS entry_gate
x2 IN VDD VSS entry_gate
xcwire IN VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends fbb_load

* SUPPLIES
* RX_T has its own supply so that its current can be measured alone.
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}
vpd PD 0 0

* CK AND CKB
vck ckgen 0 pulse({cm-swing} {cm+swing} {tstart} {edge} {edge} {tck/2-edge} {tck})
vckb ckbgen 0 pulse({cm+swing} {cm-swing} {tstart} {edge} {edge} {tck/2-edge} {tck})
rck ckgen CK 40
rckb ckbgen CKB 40
cck CK 0 0.3p
cckb CKB 0 0.3p

* REPLICA PATH
* RX_R gets the replica's own divided edge, as in the loop. The path runs from a clock source
* through a SUM-like driver, the fine bank at code 16, the splitter with both output buffers,
* and the replica. Its source leads CK by about the path delay at tt, so FB reaches the
* detector near REF at tt.
vpath pathgen 0 pulse(0 {vdd} {tstart-tpath} {edge} {edge} {tck/2-edge} {tck})
rpath pathgen pathin 40
xpre1p pre1 pathin VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre1n pre1 pathin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsump sumq pre1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsumn sumq pre1 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsumwire sumq 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xfine sumq fout 0 0 0 0 VDD VDD 0 fine
xsplit fout OUTT OUTB VDD 0 split
xoutt OUTT DLLCLKT VDD 0 outbuf
xoutb OUTB DLLCLKB VDD 0 outbuf
xreplica OUTT OUTP OUTN VDD 0 replica

* DIFFERENTIAL PROBES
ediffck ckdiff 0 CK CKB 1
ediffckb ckbdiff 0 CKB CK 1
ediffrep repdiff 0 OUTP OUTN 1

* RECEIVERS
xrxt CK CKB REF PD VDDT 0 rx
xrxb CKB CK REFB PD VDD 0 rx
xrxr OUTP OUTN FB PD VDD 0 rx

* DETECTOR AND DUMMY
xdet REF FB ICLK EARLY VDD 0 det
xdummy REFB 0 ICLKB EARLYB VDD 0 det

* CLOCK BUFFERS
xbuft REF ICLK VDD 0 clkbuf
xbufb REFB ICLKB VDD 0 clkbuf
xbufr FB FBB VDD 0 clkbuf wp=5.33 wn=2
xloadt ICLK VDD 0 iclk_load
xloadb ICLKB VDD 0 iclk_load
xloadr FBB VDD 0 fbb_load

.options method=trap
* 5 ps steps, finer than the usual 25 ps, because the mismatch figure is under 1 ps
.tran 5p 10n

* DELAYS
* Measured on the sixth rising edge, well after start-up. The receiver delays are timed in the
* control section, RX_R from the replica crossing of the same cycle.
.meas tran t_iclk trig v(ckdiff) val=0 rise=6 targ v(ICLK) val={vdd/2} rise=6
.meas tran t_iclkb trig v(ckbdiff) val=0 rise=6 targ v(ICLKB) val={vdd/2} rise=6
.meas tran iclk_ps param='t_iclk*1e12'
.meas tran iclkb_ps param='t_iclkb*1e12'

* DUTY AND CURRENT
.meas tran t_high trig v(ICLK) val={vdd/2} rise=5 targ v(ICLK) val={vdd/2} fall=5
.meas tran t_period trig v(ICLK) val={vdd/2} rise=5 targ v(ICLK) val={vdd/2} rise=6
.meas tran iclk_duty_pct param='100*t_high/t_period'
.meas tran t_edge_rise trig v(ICLK) val={0.2*vdd} rise=6 targ v(ICLK) val={0.8*vdd} rise=6
.meas tran t_edge_fall trig v(ICLK) val={0.8*vdd} fall=6 targ v(ICLK) val={0.2*vdd} fall=6
.meas tran iclk_edge_ps param='max(t_edge_rise,t_edge_fall)*1e12'
.meas tran i_rxt avg i(vddt) from={tstart+2*tck} to={tstart+6*tck}
.meas tran rx_idd_ua param='-i_rxt*1e6'

.csparam half={vdd/2}
.csparam path_start={tstart-tpath}
.csparam period={tck}
.csparam ck_start={tstart}
.control
run
let from_time = path_start + 5*period
meas tran rep_time when v(repdiff)=0 rise=1 td=$&from_time
meas tran fb_time when v(FB)=$&half rise=1 td=$&rep_time
meas tran ref_time when v(REF)=$&half rise=1 td=$&from_time
let ck_from = ck_start + 5*period
meas tran t_rxt trig v(ckdiff) val=0 rise=1 td=$&ck_from targ v(REF) val=$&half rise=1 td=$&ck_from
meas tran t_rxb trig v(ckbdiff) val=0 rise=1 td=$&ck_from targ v(REFB) val=$&half rise=1 td=$&ck_from
let t_rxr = fb_time - rep_time
let rx_t_ps = t_rxt*1e12
let rx_b_ps = t_rxb*1e12
let rx_r_ps = t_rxr*1e12
let delays = vector(3)
let delays[0] = t_rxt
let delays[1] = t_rxb
let delays[2] = t_rxr
let rx_mismatch_ps = (vecmax(delays) - vecmin(delays))*1e12
let fb_after_ref_ps = (fb_time - ref_time)*1e12

* INPUT EDGES
* Differential 20 to 80 % of the 1 V swing, CK against the replica pair.
meas tran ck_edge trig v(ckdiff) val=-0.3 rise=1 td=$&ck_from targ v(ckdiff) val=0.3 rise=1 td=$&ck_from
meas tran rep_edge trig v(repdiff) val=-0.3 rise=1 td=$&from_time targ v(repdiff) val=0.3 rise=1 td=$&from_time
let rx_ck_edge_ps = ck_edge*1e12
let rx_rep_edge_ps = rep_edge*1e12
print rx_t_ps rx_b_ps rx_r_ps rx_mismatch_ps fb_after_ref_ps rx_ck_edge_ps rx_rep_edge_ps
quit
.endc

.end
