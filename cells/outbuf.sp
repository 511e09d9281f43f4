.subckt outbuf IN OUT VDD VSS

* DRIVERS
* Both stages are eight of the replica unit devices (m=8), so the replica
* buffer tracks this one across corners, narrow-width effects included.
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.947 l=0.15 ad=0.855 as=0.855 pd=6.474 ps=6.474 mult=8 m=8 $ fanout 3, sharp edges into the last stage
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.053 l=0.15 ad=0.305 as=0.305 pd=2.686 ps=2.686 mult=8 m=8 $ fanout 3
xp2 drive mid VDD VDD sky130_fd_pr__pfet_01v8 w=8.667 l=0.15 ad=2.513 as=2.513 pd=17.914 ps=17.914 mult=8 m=8 $ far-end edge 100 ps at ss_hot
xn2 drive mid VSS VSS sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 ad=0.967 as=0.967 pd=7.246 ps=7.246 mult=8 m=8 $ p/n 2.6 for equal edges

* CLOCK TREE
r1 drive tree1 sky130_fd_pr__res_generic_m4 w=2.4 l=500 $ 0.5 mm spans of 2.4 um met4, 39 ohm in all
r2 tree1 tree2 sky130_fd_pr__res_generic_m4 w=2.4 l=500
r3 tree2 tree3 sky130_fd_pr__res_generic_m4 w=2.4 l=500
r4 tree3 OUT sky130_fd_pr__res_generic_m4 w=2.4 l=500
xc1 tree1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ 125 fF each, wire and clock loads of the byte lane
xc2 tree2 VSS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xc3 tree3 VSS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xc4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756

.ends outbuf
