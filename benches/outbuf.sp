lemur-strobe output path: phase splitter, both output buffers and the replica at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/split.sp
.include ../cells/outbuf.sp
.include ../cells/replica.sp

.options method=trap
.param period=1.25n
.param edge=60p
.param start=0.2n
* Measured edges follow these two source edges within one period.
.param rise0='start+4*period'
.param fall0='rise0+period/2'

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vrep vrep 0 {vdd}

* FINE BANK OUTPUT STAGE
vclk source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rsource source drive 40
xpdrive1 fine drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndrive1 fine drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrive2 in fine vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndrive2 in fine 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT PATH
xsplit in outt outb vdd 0 split
xbuft outt dllclkt vbuf 0 outbuf
xbufb outb dllclkb vbuf 0 outbuf
xrep outt outp outn vrep 0 replica

* RX_R INPUT PAIR
* about 4.2 fF on each pin, as the receiver's input pair
xrxpp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrxnp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrxpn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrxnn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.tran 25p {fall0+period}

* EDGE TIMES
.meas tran in_rise when v(in)='vdd/2' rise=1 td=rise0
.meas tran in_fall when v(in)='vdd/2' fall=1 td=fall0
.meas tran o_rise when v(outt)='vdd/2' rise=1 td=rise0
.meas tran o_fall when v(outt)='vdd/2' fall=1 td=fall0
.meas tran ob_fall when v(outb)='vdd/2' fall=1 td=rise0
.meas tran ob_rise when v(outb)='vdd/2' rise=1 td=fall0
.meas tran t_rise when v(dllclkt)='vdd/2' rise=1 td=rise0
.meas tran t_fall when v(dllclkt)='vdd/2' fall=1 td=fall0
.meas tran t_next when v(dllclkt)='vdd/2' rise=1 td='rise0+period'
.meas tran b_fall when v(dllclkb)='vdd/2' fall=1 td=rise0
.meas tran b_rise when v(dllclkb)='vdd/2' rise=1 td=fall0
.meas tran r_rise when v(xrep.far)='vdd/2' rise=1 td=rise0
.meas tran r_fall when v(xrep.far)='vdd/2' fall=1 td=fall0
.meas tran slew_rise trig v(dllclkt) val='0.2*vdd' rise=1 td=rise0 targ v(dllclkt) val='0.8*vdd' rise=1 td=rise0
.meas tran slew_fall trig v(dllclkt) val='0.8*vdd' fall=1 td=fall0 targ v(dllclkt) val='0.2*vdd' fall=1 td=fall0
.meas tran i_buf avg i(vbuf) from=rise0 to='rise0+period'

* FIGURES
.meas tran split_rise param='(ob_fall-o_rise)*1e12'
.meas tran split_fall param='(ob_rise-o_fall)*1e12'
.meas tran split_skew_ps param='abs(split_rise)>abs(split_fall) ? split_rise : split_fall'
.meas tran outbuf_ps param='(t_rise-in_rise)*1e12'
.meas tran outbuf_fall_ps param='(t_fall-in_fall)*1e12'
.meas tran skew_rise param='(b_fall-t_rise)*1e12'
.meas tran skew_fall param='(b_rise-t_fall)*1e12'
.meas tran dllclkb_skew_ps param='abs(skew_rise)>abs(skew_fall) ? skew_rise : skew_fall'
.meas tran track_rise param='(r_rise-t_rise)*1e12'
.meas tran track_fall param='(r_fall-t_fall)*1e12'
.meas tran tree_track_ps param='abs(track_rise)>abs(track_fall) ? track_rise : track_fall'
.meas tran dllclkt_duty_pct param='100*(t_fall-t_rise)/(t_next-t_rise)'
.meas tran outbuf_idd_ua param='-i_buf*1e6'
.meas tran out_slew_ps param='max(slew_rise,slew_fall)*1e12'

.end
