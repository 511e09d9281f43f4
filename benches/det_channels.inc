* DETECTOR CHANNELS
.param tck=1.25n tck_slow=1.876n edge=100p cm=0.75 swing=0.25 tstart=0.5n

* Two half-rate pulse trains in series make one differential clock whose even cycles are
* moved by first and odd cycles by second against CK. Both trains have real edges and the
* pair leaves through 40 ohm, as CK does.
.subckt alt_clock OUTP OUTN first=0 second=0
vpeven peven 0 pulse(0 {2*swing} {tstart+first} {edge} {edge} {tck/2-edge} {2*tck})
vpodd psum peven pulse(0 {2*swing} {tstart+tck+second} {edge} {edge} {tck/2-edge} {2*tck})
vpbase pgen psum dc {cm-swing}
rp pgen OUTP 40
vneven neven 0 pulse(0 {-2*swing} {tstart+first} {edge} {edge} {tck/2-edge} {2*tck})
vnodd nsum neven pulse(0 {-2*swing} {tstart+tck+second} {edge} {edge} {tck/2-edge} {2*tck})
vnbase ngen nsum dc {cm+swing}
rn ngen OUTN 40
.ends alt_clock

* The same with four quarter-rate trains, so the skew repeats every four cycles.
.subckt quad_clock OUTP OUTN period=1.25n skew0=0 skew1=0 skew2=0 skew3=0
vp0 p0 0 pulse(0 {2*swing} {tstart+skew0} {edge} {edge} {period/2-edge} {4*period})
vp1 p1 p0 pulse(0 {2*swing} {tstart+period+skew1} {edge} {edge} {period/2-edge} {4*period})
vp2 p2 p1 pulse(0 {2*swing} {tstart+2*period+skew2} {edge} {edge} {period/2-edge} {4*period})
vp3 p3 p2 pulse(0 {2*swing} {tstart+3*period+skew3} {edge} {edge} {period/2-edge} {4*period})
vpbase pgen p3 dc {cm-swing}
rp pgen OUTP 40
vn0 n0 0 pulse(0 {-2*swing} {tstart+skew0} {edge} {edge} {period/2-edge} {4*period})
vn1 n1 n0 pulse(0 {-2*swing} {tstart+period+skew1} {edge} {edge} {period/2-edge} {4*period})
vn2 n2 n1 pulse(0 {-2*swing} {tstart+2*period+skew2} {edge} {edge} {period/2-edge} {4*period})
vn3 n3 n2 pulse(0 {-2*swing} {tstart+3*period+skew3} {edge} {edge} {period/2-edge} {4*period})
vnbase ngen n3 dc {cm+swing}
rn ngen OUTN 40
.ends quad_clock

* Every detector pin has its own receiver, loaded as in the loop by the pin and one clkbuf.
* The clkbuf after RX_T drives ICLK (about 120 fF), which also clocks the detector's retiming
* flop, and the one after RX_R the launch flop (about 20 fF).
.subckt ref_channel INP INN OUT ICLK VDD VSS
xrx INP INN OUT VSS VDD VSS rx
xbuf OUT ICLK VDD VSS clkbuf
xciclk ICLK VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends ref_channel

.subckt fb_channel INP INN OUT VDD VSS
xrx INP INN OUT VSS VDD VSS rx
xbuf OUT fbb VDD VSS clkbuf wp=5.33 wn=2
xcfbb fbb VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends fb_channel

* EARLY goes to one flop input of the logic over about 100 um of wire, 15 fF in all.
.subckt logic_load IN VDD VSS
xp out IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.9 ps=1.9
xn out IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcwire IN VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends logic_load

* CK
vck ckgen 0 pulse({cm-swing} {cm+swing} {tstart} {edge} {edge} {tck/2-edge} {tck})
vckb ckbgen 0 pulse({cm+swing} {cm-swing} {tstart} {edge} {edge} {tck/2-edge} {tck})

