div bench: divider and acquisition sequencer at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/rx.sp
.include ../cells/clkbuf.sp
.include ../cells/det.sp
.include ../cells/launch.sp
.include ../cells/div.sp

.param tck=1.25n edge=100p cm=0.75 swing=0.25
.options method=trap

* ICLK LOAD
* The 32 entry gates of the two lines at about 2.5 fF, one MUX input and about 32 fF of wire, as in
* the rx bench less its divider inverter, whose place the divider itself takes.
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

.subckt iclk_line_load IN VDD VSS
x1 IN VDD VSS entry_gate8
x2 IN VDD VSS entry_gate8
x3 IN VDD VSS entry_gate8
x4 IN VDD VSS entry_gate8
xmux IN VDD VSS entry_gate
xcwire IN VSS sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
.ends iclk_line_load

* SUPPLIES
* The receivers, clock buffers and loads have their own source so that i(vdd) is the divider alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vpd pd 0 0

* CK AND CKB
* CK starts 0.2 ns earlier than the old inverter-driven CLK did, so that ICLK rises near the times
* the measures below expect (0.65 ns plus whole cycles at tt).
vck ckgen 0 pulse({cm-swing} {cm+swing} 0.3n {edge} {edge} {tck/2-edge} {tck})
vckb ckbgen 0 pulse({cm+swing} {cm-swing} 0.3n {edge} {edge} {tck/2-edge} {tck})
rck ckgen ck 40
rckb ckbgen ckb 40
cck ck 0 0.3p
cckb ckb 0 0.3p

* RECEIVERS AND CLOCK BUFFERS
xrxt ck ckb ref pd vdrv 0 rx
xrxb ckb ck refb pd vdrv 0 rx
xdet ref 0 clk early vdrv 0 det
xdetdummy refb 0 clkb earlyb vdrv 0 det
xbuft ref clk vdrv 0 clkbuf
xbufb refb clkb vdrv 0 clkbuf
xloadt clk vdrv 0 iclk_line_load
xloadb clkb vdrv 0 iclk_line_load

* RESET AND REQUESTS
* RSTN rises in the CLK low phase near 2.75 ns. LCLK rises near 13.7, 23.7, 33.7, 43.7 and 53.7 ns, and
* each ACQREQ edge comes 0.2 to 0.7 ns after one of them at every corner, before the next sampling edge.
vrstn rstnin 0 pwl(0 0 2.7n 0 2.8n {vdd})
rrstn rstnin rstn 100
vacq acqin 0 pwl(0 0 23.9n 0 24n {vdd} 33.9n {vdd} 34n 0 43.9n 0 44n {vdd} 53.9n {vdd} 54n 0)
racq acqin acqreq 100

* DEVICE UNDER TEST
xdiv clk clkb rstn acqreq fwd bwd lclk sel sumhold hold win vdd 0 div
xcsumhold sumhold 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOADS
* 5 fF line-control, logic, SUM and launch inputs, 70 fF on HOLD for capture (60 fF), launch and SUM
xcfwd fwd 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcbwd bwd 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xclclk lclk 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcwin win 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xchold hold 0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77

.tran 25p 56n

* HALF-RATE OUTPUTS
* CLK rises near 21.9 ns (FWD rises) and 23.2 ns (FWD falls)
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=1 td=21.6n targ v(fwd) val={vdd/2} rise=1 td=21.6n
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=1 td=22.9n targ v(fwd) val={vdd/2} fall=1 td=22.9n
.meas tran skew_rise trig v(fwd) val={vdd/2} rise=1 td=21.6n targ v(bwd) val={vdd/2} fall=1 td=21.6n
.meas tran skew_fall trig v(fwd) val={vdd/2} fall=1 td=22.9n targ v(bwd) val={vdd/2} rise=1 td=22.9n
.meas tran div_tcq_ps param='(tcq_rise+tcq_fall)/2*1e12'
.meas tran div_tcq_rise_ps param='tcq_rise*1e12'
.meas tran div_tcq_fall_ps param='tcq_fall*1e12'
.meas tran fwd_bwd_skew_ps param='max(abs(skew_rise),abs(skew_fall))*1e12'

* LCLK
.meas tran lclk_period trig v(lclk) val={vdd/2} rise=2 targ v(lclk) val={vdd/2} rise=3
.meas tran lclk_first trig v(rstn) val={vdd/2} rise=1 targ v(lclk) val={vdd/2} rise=1
.meas tran lclk_period_ns param='lclk_period*1e9'
.meas tran lclk_first_cycle param='lclk_first/tck'

* FIRST ACQUISITION
* ACQREQ is sampled at the CLK fall near 25 ns and the window runs from the CLK rise near 28.2 ns to the
* one near 29.4 ns. SEL falls after the CLK fall near 30 ns and HOLD after the CLK rise that ends the window.
.meas tran sel_rise trig v(clk) val={vdd/2} fall=1 td=24.7n targ v(sel) val={vdd/2} rise=1
.meas tran sel_fall trig v(clk) val={vdd/2} fall=1 td=29.8n targ v(sel) val={vdd/2} fall=1
.meas tran win_high trig v(win) val={vdd/2} rise=1 targ v(win) val={vdd/2} fall=1
.meas tran hold_fall trig v(clk) val={vdd/2} rise=1 td=29.2n targ v(hold) val={vdd/2} fall=1
.meas tran sel_rise_ps param='sel_rise*1e12'
.meas tran sel_fall_ps param='sel_fall*1e12'
.meas tran win_high_ns param='win_high*1e9'
.meas tran hold_fall_ps param='hold_fall*1e12'

* ACQUISITIONS
* SEL is high for three cycles per acquisition and its area counts them without edge searches
.meas tran sel_area integ v(sel) from=0 to=56n
.meas tran acq_count param='sel_area/(vdd*3*tck)'

* SUPPLY
* eight idle cycles, one LCLK period
.meas tran idd avg i(vdd) from=11n to=21n
.meas tran div_idd_ua param='-idd*1e6'

.end
