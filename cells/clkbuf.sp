.subckt clkbuf IN OUT VDD VSS wp=16 wn=6

* OUTPUT STAGE WIDTHS
* ICLK and ICLKB take the default 16/6 um into their 120 fF. The FBB buffer drives only the launch
* and takes wp=5.33 wn=2, a third. Its input stage stays the same, so RX_R sees the load of RX_T and RX_B.
* At a third, FBB leads by about 20 ps and its slower edge delays the launch by as much, so FB to the
* launch's Q-like node moves by less than 3 ps at tt, ss_hot and ff_cold, and the buffer draws 150 uW
* in place of 224 uW at tt (scratch copies of the rx bench with the launch as the FBB load).
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ taper 4 kept, rx sees about 7 fF
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper 4 kept, rx sees about 7 fF
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 16 um: half width for power, 20-80% edge of about 92 ps into 120 fF at ss_hot
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 6 um: half width with xmp2, p/n 2.7 kept at both sizes

* WIRE LOAD
xcmid mid VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, strap between the stages
.ends clkbuf
