lemur-strobe replica: one eighth of the output path driven by the phase splitter at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/split.sp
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
vrep vrep 0 {vdd}

* FINE BANK OUTPUT STAGE
vclk source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rsource source drive 40
xpdrive1 fine drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndrive1 fine drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrive2 in fine vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndrive2 in fine 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE SPLITTER
xsplit in outt outb vdd 0 split

* OUTBUF INPUT LOADS
* Copies of the two outbuf stages without the tree, so the splitter edges at
* the replica input are those of the full output path.
xpload1t loadt outt vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 mult=8 m=8
xnload1t loadt outt 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpload2t opent loadt vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 mult=8 m=8
xnload2t opent loadt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xpload1b loadb outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 mult=8 m=8
xnload1b loadb outb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpload2b openb loadb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 mult=8 m=8
xnload2b openb loadb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* REPLICA
xrep outt outp outn vrep 0 replica

* RX_R INPUT PAIR
* about 4.2 fF on each pin, as the receiver's input pair
xrxpp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrxnp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrxpn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrxnn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.tran 25p {fall0+period}

* EDGE TIMES AND LEVELS
.meas tran in_rise when v(outt)='vdd/2' rise=1 td=rise0
.meas tran in_fall when v(outt)='vdd/2' fall=1 td=fall0
.meas tran cross_rise when v(outp)=v(outn) rise=1 td=rise0
.meas tran cross_fall when v(outp)=v(outn) fall=1 td=fall0
* both sides centre on 0.4167 x VDD
.meas tran p_mid when v(outp)='0.4167*vdd' rise=1 td=rise0
.meas tran n_mid when v(outn)='0.4167*vdd' fall=1 td=rise0
.meas tran outp_avg avg v(outp) from=rise0 to='rise0+period'
.meas tran outn_avg avg v(outn) from=rise0 to='rise0+period'
.meas tran outp_max max v(outp) from=rise0 to='rise0+period'
.meas tran outp_min min v(outp) from=rise0 to='rise0+period'
.meas tran i_rep avg i(vrep) from=rise0 to='rise0+period'

* FIGURES
.meas tran replica_ns param='(cross_rise-in_rise)*1e9'
.meas tran replica_fall_ns param='(cross_fall-in_fall)*1e9'
.meas tran replica_pair_skew_ps param='(n_mid-p_mid)*1e12'
.meas tran replica_cm_v param='(outp_avg+outn_avg)/2'
.meas tran replica_swing_v param='outp_max-outp_min'
.meas tran replica_idd_ua param='-i_rep*1e6'

.end
