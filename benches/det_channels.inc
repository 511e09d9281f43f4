* DETECTOR CHANNELS
.param tck=1.25n edge=100p cm=0.75 swing=0.25 tstart=0.5n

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

* Every detector pin has its own receiver, loaded as in the loop by the pin and one clkbuf.
* The clkbuf after RX_T drives ICLK (about 120 fF), the one after RX_R the launch flop
* (about 20 fF).
.subckt ref_channel INP INN OUT VDD VSS
xrx INP INN OUT VSS VDD VSS rx
xbuf OUT iclk VDD VSS clkbuf
xciclk iclk VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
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
