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
xc4 far VSS sky130_fd_pr__cap_mim_m3_1 w=2.015 l=2.015 $ 15.6 fF less the 5.0 um of pre-driver gates on this node

* PRE-DRIVERS
* The legs need a sharp gate edge, which one stage on the slow tree end can't give
* without loading it, so the true side tapers through three stages. The complement
* takes four light stages from the same node. Only xppren2 and xnpren2 set the pair
* skew, and a quarter unit there moves it about 3 ps.
* The true side drives eight legs, half of the sixteen it had, in units 2, 4 and 6. The
* half-size stages keep the kit's minimum unit, because a 1.5-unit first stage (0.63 um n)
* put OUTP 10 ps ahead of OUTN at ss_hot alone. A gate load of two units on pre_p2 gives
* every stage the fanout it had, so the chain keeps its delay at each corner.
xppre1 pre_p1 far VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=2 m=2 $ with the one-unit complement stage, 5.0 um of gate on the tree end
xnpre1 pre_p1 far VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2 $ kit minimum unit
xppre2 pre_p2 pre_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=4 m=4 $ fanout 2
xnpre2 pre_p2 pre_p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4 $ kit minimum unit
xppre2d VDD pre_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=2 m=2 $ gate load only, fanout 2 for xppre2 as with sixteen legs
xnpre2d VSS pre_p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2 $ gate load only, with xppre2d
xppre3 gate_p pre_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 mult=6 m=6 $ fanout 3 into the eight legs, gate edge about 50 ps at tt
xnpre3 gate_p pre_p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=6 m=6 $ kit minimum unit
xppren1 pre_n1 far VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ one unit, light load on the tree end
xnpren1 pre_n1 far VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kit minimum
xppren2 pre_n2 pre_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.268 l=0.15 ad=0.658 as=0.658 pd=5.12 ps=5.12 $ 1.8 units, sets the pair skew
xnpren2 pre_n2 pre_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 ad=0.219 as=0.219 pd=2.09 ps=2.09 $ 1.8 units with xppren2
xppren3 pre_n3 pre_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ one unit
xnpren3 pre_n3 pre_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kit minimum
xppren4 gate_n pre_n3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ one unit into one leg, the true side's last fanout
xnpren4 gate_n pre_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kit minimum

* OUTPUT LEGS
* The pad section is one sixteenth of the 34 ohm driver and its 2 pF: eight legs of
* 2.2 kohm, 272 ohm in all, into about 0.125 pF. That is the time constant of the
* sixteen legs into 0.25 pF that it replaces, for half the current. The legs are
* twice the strength of a plain sixteenth: with the scaled strength the pad edge
* was RC-shaped and 95 ps at tt, and the receiver, which responds to the shape of
* the edge as well as its length, put RX_R 10 to 16 ps behind RX_T on CK's 61 ps ramp.
xpleg pad_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3 mult=8 m=8 $ 2.2 kohm a leg at mid-rail, 272 ohm in all
xnleg pad_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52 mult=8 m=8 $ matches the p side at mid-rail
xplegn pad_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3 $ one leg into an eighth of the OUTP load, same time constant
xnlegn pad_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52 $ one leg

* LEVEL DIVIDERS
* Each pad swings rail to rail into a capacitive divider (ratio 0.278 for OUTN)
* that gives 0.5 V about 0.75 V. The resistors repeat that ratio at DC, so the
* levels are right from the operating point and hold while the clock stops.
* The OUTP plates are half of those of the 0.25 pF divider. With exact halves RX_R
* fell 0.1 to 0.2 ps further behind RX_T than before (rx bench, tt and ff_cold), so
* the shunt plate sits 24 fF lower: the ratio is 0.29 and the swing about 4 % wider,
* and RX_R is nearer RX_T than before at all three corners. The resistors keep 0.278;
* the difference tilts OUTP by about 1 mV in a half period (time constant 15 ns).
xcsp pad_p OUTP sky130_fd_pr__cap_mim_m3_1 w=8.552 l=8.552 $ half the plate for the sixteenth pad, 0.125 pF on the pad with the shunt plate and the eight leg drains
xcgp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=13.366 l=13.366 $ half the plate less the 4.2 fF receiver input, less 24 fF for the swing (see above)
xrsp pad_p OUTP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, about 10 uA from VDD per side
xrup VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ sets the 0.75 V centre with the next one
xrdp OUTP VSS VSS sky130_fd_pr__res_high_po_0p35 l=62.511 $ 0.625 of the others
xcsn pad_n OUTN sky130_fd_pr__cap_mim_m3_1 w=3.039 l=3.039 $ a sixteenth of the first OUTP divider, an eighth of the present one
xcgn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=4.704 l=4.704 $ a sixteenth of the first OUTP plate, less the same receiver input
xrsn pad_n OUTN VSS sky130_fd_pr__res_high_po_0p35 l=100 $ same resistors as OUTP, the ratio alone sets the levels
xrun VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=100
xrdn OUTN VSS VSS sky130_fd_pr__res_high_po_0p35 l=62.511

.ends replica
