.subckt clkbuf IN OUT VDD VSS

xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ taper 4 into the output stage, rx sees about 14 fF
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 4 into the output stage, rx sees about 14 fF
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20-80% edge of about 55 ps into 120 fF at ss
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ p/n 2.7 for equal edges

* WIRE LOAD
xcmid mid VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, strap between the stages
.ends clkbuf
