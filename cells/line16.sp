.subckt line16 A0 A16 FE FEB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16
+ IN INB S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 VREG VSS

* GATED ENTRY CLOCKS
* Units 4g to 4g+3 form group g, which holds the selected entry when T(4g)=1 and T(4g+4)=0. Only
* that group's pass gates conduct, so IN and INB see the other groups' pass-gate junctions alone.
* Pass gates are used rather than gated buffers because this cell has only VREG: a buffer on VREG
* gives the entry a 1.6 V edge and made count 0 190 ps slower at tt, where the pass gates add 60 ps.
* A disabled group's even clock is clamped low and its odd clock high, the levels that IN and INB
* hold while the count loads (ICLK low for the rise line, ICLK high for the fall line), so a group
* that opens or closes during a load makes no runt. The decoders run on VREG. Their high level turns
* the pass n devices on, and the p pass devices leak only slightly at 0.2 V below their source.

* GROUP 0
xdec0_na enb0 T0 dec0_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdec0_nb dec0_m TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec0_pa enb0 T0 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec0_pb enb0 TB4 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec0_ni en0 enb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec0_pi en0 enb0 VREG VREG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass0_ne clke0 en0 IN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twice this width kept 88 % of the ungated clock load (tt)
xpass0_pe clke0 enb0 IN VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the rising entry edge of even counts
xpass0_no clko0 en0 INB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries the falling entry edge of odd counts
xpass0_po clko0 enb0 INB VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp0_e clke0 enb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a level only
xclamp0_o clko0 en0 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwiree0 clke0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2.6 fF, 35 um strap over four units
xwireo0 clko0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* GROUP 1
xdec1_na enb1 T4 dec1_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1_nb dec1_m TB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1_pa enb1 T4 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1_pb enb1 TB8 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1_ni en1 enb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1_pi en1 enb1 VREG VREG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass1_ne clke1 en1 IN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass1_pe clke1 enb1 IN VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass1_no clko1 en1 INB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass1_po clko1 enb1 INB VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp1_e clke1 enb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp1_o clko1 en1 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwiree1 clke1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwireo1 clko1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* GROUP 2
xdec2_na enb2 T8 dec2_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec2_nb dec2_m TB12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec2_pa enb2 T8 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec2_pb enb2 TB12 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec2_ni en2 enb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec2_pi en2 enb2 VREG VREG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass2_ne clke2 en2 IN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass2_pe clke2 enb2 IN VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass2_no clko2 en2 INB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass2_po clko2 enb2 INB VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp2_e clke2 enb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp2_o clko2 en2 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwiree2 clke2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwireo2 clko2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* GROUP 3
xdec3_na enb3 T12 dec3_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec3_nb dec3_m TB16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec3_pa enb3 T12 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec3_pb enb3 TB16 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec3_ni en3 enb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec3_pi en3 enb3 VREG VREG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass3_ne clke3 en3 IN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass3_pe clke3 enb3 IN VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass3_no clko3 en3 INB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass3_po clko3 enb3 INB VREG sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp3_e clke3 enb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp3_o clko3 en3 VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwiree3 clke3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwireo3 clko3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* UNITS
* The entry passes its clock without inversion: odd units take INB and even units IN, so A0 rises
* for every IN rise whatever the count.
xunit0 A0 A1 FE FEB T0 TB0 T1 TB1 clke0 S0 VREG VSS unit
xunit1 A1 A2 FE FEB T1 TB1 T2 TB2 clko0 S1 VREG VSS unit
xunit2 A2 A3 FE FEB T2 TB2 T3 TB3 clke0 S2 VREG VSS unit
xunit3 A3 A4 FE FEB T3 TB3 T4 TB4 clko0 S3 VREG VSS unit
xunit4 A4 A5 FE FEB T4 TB4 T5 TB5 clke1 S4 VREG VSS unit
xunit5 A5 A6 FE FEB T5 TB5 T6 TB6 clko1 S5 VREG VSS unit
xunit6 A6 A7 FE FEB T6 TB6 T7 TB7 clke1 S6 VREG VSS unit
xunit7 A7 A8 FE FEB T7 TB7 T8 TB8 clko1 S7 VREG VSS unit
xunit8 A8 A9 FE FEB T8 TB8 T9 TB9 clke2 S8 VREG VSS unit
xunit9 A9 A10 FE FEB T9 TB9 T10 TB10 clko2 S9 VREG VSS unit
xunit10 A10 A11 FE FEB T10 TB10 T11 TB11 clke2 S10 VREG VSS unit
xunit11 A11 A12 FE FEB T11 TB11 T12 TB12 clko2 S11 VREG VSS unit
xunit12 A12 A13 FE FEB T12 TB12 T13 TB13 clke3 S12 VREG VSS unit
xunit13 A13 A14 FE FEB T13 TB13 T14 TB14 clko3 S13 VREG VSS unit
xunit14 A14 A15 FE FEB T14 TB14 T15 TB15 clke3 S14 VREG VSS unit
xunit15 A15 A16 FE FEB T15 TB15 T16 TB16 clko3 S15 VREG VSS unit

.ends line16
