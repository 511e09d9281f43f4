.subckt replica IN OUTP OUTN VDD VSS

* BUFFER AT ONE EIGHTH
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ one unit of the outbuf first stage
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit of the outbuf first stage
xp2 drive mid VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ one unit of the outbuf last stage
xn2 drive mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the outbuf last stage

* TREE AT ONE EIGHTH
r1 drive tree1 sky130_fd_pr__res_generic_m4 w=0.3 l=463 $ minimum met4 width, 8 x the outbuf span resistance
r2 tree1 tree2 sky130_fd_pr__res_generic_m4 w=0.3 l=463
r3 tree2 tree3 sky130_fd_pr__res_generic_m4 w=0.3 l=463
r4 tree3 far sky130_fd_pr__res_generic_m4 w=0.3 l=463
xc1 tree1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ 15.6 fF, outbuf section / 8
xc2 tree2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc3 tree3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc4 far VSS sky130_fd_pr__cap_mim_m3_1 w=1.371 l=1.371 $ 15.6 fF less the pre-driver gates on this node

* PRE-DRIVERS
* The complement needs one more inversion. Its pre-driver runs at a lower
* fanout to make up for it, which keeps OUTP and OUTN within 5 ps of each
* other from ss_hot to ff_cold.
xppre gate_p far VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=4 m=4 $ four units drive the eight-unit leg
xnpre gate_p far VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4 $ kit minimum unit
xpflip flipped far VDD VDD sky130_fd_pr__pfet_01v8 w=1.48 l=0.15 ad=0.429 as=0.429 pd=3.54 ps=3.54 $ small, light load on the tree end
xnflip flipped far VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ small, light load on the tree end
xppren gate_n flipped VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=3 m=3 $ three units drive the two-unit leg
xnpren gate_n flipped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=3 m=3 $ kit minimum unit

* OUTPUT LEGS
xpleg pad_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3 mult=8 m=8 $ 272 ohm at mid-rail, one of eight legs of a 34 ohm driver
xnleg pad_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52 mult=8 m=8 $ 272 ohm at mid-rail
xplegn pad_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3 mult=2 m=2 $ quarter leg into a quarter load, same time constant
xnlegn pad_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52 mult=2 m=2 $ quarter leg

* LEVEL DIVIDERS
* Each pad swings rail to rail into a capacitive divider (ratio 0.278) that
* gives 0.5 V about 0.75 V. The resistors repeat the same ratio at DC, so the
* levels are right from the operating point and hold while the clock stops.
xcsp pad_p OUTP sky130_fd_pr__cap_mim_m3_1 w=12.605 l=12.605 $ with the shunt plate and leg drains, 0.25 pF on the pad
xcgp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=20.365 l=20.365 $ less the 4.2 fF receiver input, which fell with the receiver's tail
xrsp pad_p OUTP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, about 10 uA from VDD per side
xrup VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ sets the 0.75 V centre with the next one
xrdp OUTP VSS VSS sky130_fd_pr__res_high_po_0p35 l=62.511 $ 0.625 of the others
xcsn pad_n OUTN sky130_fd_pr__cap_mim_m3_1 w=6.187 l=6.187 $ quarter of the OUTP divider
xcgn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=9.964 l=9.964 $ quarter plate, less the same receiver input
xrsn pad_n OUTN VSS sky130_fd_pr__res_high_po_0p35 l=100 $ same resistors as OUTP, the ratio alone sets the levels
xrun VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=100
xrdn OUTN VSS VSS sky130_fd_pr__res_high_po_0p35 l=62.511

.ends replica
