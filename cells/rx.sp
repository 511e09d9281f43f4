.subckt rx INP INN OUT PD VDD VSS

* SELF-BIASED INPUT PAIRS
* Both tails take their gate from bias, the midpoint of the two load resistors, so the
* output common mode sets the tail current and no bias input is needed. Pairs and tails
* are low-threshold devices because regular ones starve the stage at ss and -40 C.
xmph ptop PD VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=6.96 as=13.92 pd=48.29 ps=96.58 $ power-down switch, 2 mV drop
xmpt ptail bias ptop VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=4.64 as=4.64 pd=32.29 ps=32.29 $ kit minimum length for lvt, about 135 uA with xmnt
xmp1 ampb INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ lvt keeps it on at 0.925 V common mode at ss and -40 C
xmp2 amp INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ matches xmp1
xmn1 ampb INP ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=0.725 pd=10.58 ps=5.29 $ lvt keeps it on at 0.575 V common mode
xmn2 amp INN ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=0.725 pd=10.58 ps=5.29 $ matches xmn1
xmnt ntail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=5.8 pd=20.29 ps=40.58 $ about 135 uA with xmpt
xr1 amp bias VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 18.6 kohm, sets the gain and senses the output common mode
xr2 ampb bias VSS sky130_fd_pr__res_high_po_0p35 l=20 $ matches xr1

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
xmp3 mid amp VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ with xmn3, trip point near bias
xmn3 mid amp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt NMOS pulls the trip point down toward bias
xmp3b midb ampb VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ matches xmp3
xmn3b midb ampb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmn3
xmpx1 mid midb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ under half of the driver, sharpens the crossing
xmnx1 mid midb xfoot VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.109 pd=2.08 ps=1.04 $ under half of the driver, sharpens the crossing
xmpx2 midb mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmpx1
xmnx2 midb mid xfoot VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.109 pd=2.08 ps=1.04 $ matches xmnx1
xmnxf xfoot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ carries both halves
xmp4 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ det input, clkbuf input and wire, about 20 fF
xmn4 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ det input, clkbuf input and wire, about 20 fF
xmp4b outb midb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmp4
xmn4b outb midb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmn4
xmpyh yhead PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ carries both halves
xmpy1 OUT outb yhead VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ a fifth of the driver, holds the crossing
xmny1 OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a fifth of the driver, holds the crossing
xmpy2 outb OUT yhead VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ matches xmpy1
xmny2 outb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmny1

* WIRE LOAD
* The pair drains and the two resistors sit about 15 um apart, so each amplifier
* output carries about 2.6 fF of strap.
xcamp amp VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcampb ampb VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends rx
