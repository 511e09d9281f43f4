.subckt rx INP INN OUT PD VDD VSS

* SELF-BIASED INPUT PAIRS
* Both tails take their gate from bias, the midpoint of the two load resistors, so the
* output common mode sets the tail current and no bias input is needed. Pairs and tails
* are low-threshold devices because regular ones starve the stage at ss and -40 C.
xmph ptop PD VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.15 ad=4.176 as=8.352 pd=29.09 ps=58.18 $ power-down switch, scaled with the tail, 2 mV drop
xmpt ptail bias ptop VDD sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 ad=2.784 as=2.784 pd=19.49 ps=19.49 $ 0.6 of the first size for power, about 88 uA with xmnt
xmp1 ampb INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.261 pd=4.18 ps=2.09 $ scaled with the tail, lvt keeps it on at 0.925 V common mode at ss and -40 C
xmp2 amp INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.261 pd=4.18 ps=2.09 $ matches xmp1
xmn1 ampb INP ntail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ scaled with the tail, lvt keeps it on at 0.575 V common mode
xmn2 amp INN ntail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ matches xmn1
xmnt ntail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=1.74 as=3.48 pd=12.29 ps=24.58 $ 0.6 of the first size, about 88 uA with xmpt
xr1 amp bias VSS sky130_fd_pr__res_high_po_0p35 l=33.33 $ about 31 kohm, keeps the gain at the lower tail current and senses the output common mode
xr2 ampb bias VSS sky130_fd_pr__res_high_po_0p35 l=33.33 $ matches xr1

* POWER DOWN
xmnpa amp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static pull-down
xmnpb ampb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static pull-down
xmpi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xmni pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static

* DIFFERENTIAL TO RAIL
* The two sides are mirror images and are cross-coupled twice. The mid/midb and
* OUT/outb crossings then stay close to symmetric when the amplifier's output common
* mode moves with the input common mode, which keeps the duty cycle. In power-down both
* sides of each pair are forced to the same level, so the cross-coupled pairs are
* switched off there to avoid a static fight.
xmp3 mid amp VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ with xmn3, trip point near bias. Cut to 0.6 because the slow amp edge makes most of its current crowbar
xmn3 mid amp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt NMOS pulls the trip point down toward bias, scaled with xmp3
xmp3b midb ampb VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ matches xmp3
xmn3b midb ampb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xmn3
xmpx1 mid midb VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ under half of the driver, sharpens the crossing
xmnx1 mid midb xfoot VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.065 pd=1.48 ps=0.74 $ under half of the driver, sharpens the crossing
xmpx2 midb mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matches xmpx1
xmnx2 midb mid xfoot VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.065 pd=1.48 ps=0.74 $ matches xmnx1
xmnxf xfoot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.131 as=0.261 pd=1.19 ps=2.38 $ carries both halves
xmp4 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ det input, clkbuf input and wire, about 13 fF
xmn4 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.38 ps=3.38 $ det input, clkbuf input and wire, about 13 fF
xmp4b outb midb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xmp4
xmn4b outb midb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.38 ps=3.38 $ matches xmn4
xmpyh yhead PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ carries both halves, scaled with xmpy1
xmpy1 OUT outb yhead VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89 $ a fifth of the driver, holds the crossing
xmny1 OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kit minimum, a third of the driver
xmpy2 outb OUT yhead VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89 $ matches xmpy1
xmny2 outb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xmny1

* WIRE LOAD
* The pair drains and the two resistors sit about 15 um apart, so each amplifier
* output carries about 2.6 fF of strap.
xcamp amp VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcampb ampb VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends rx
