.subckt clkbuf IN OUT VDD VSS

xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ taper 4 kept, rx sees about 7 fF
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper 4 kept, rx sees about 7 fF
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half width for power, 20-80% edge of about 92 ps into 120 fF at ss_hot
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width with xmp2, p/n 2.7 kept

* WIRE LOAD
xcmid mid VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, strap between the stages
.ends clkbuf
