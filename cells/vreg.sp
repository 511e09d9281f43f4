.subckt vreg VDDL VREG VSS

* GATE FILTER
* 150 kohm and 10 pF put the corner near 110 kHz, 45 dB down at 20 MHz. The time constant is 1.5 us
* and every bench presets the gate node with .ic.
xrfilt VDDL gate VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
xcfilt gate VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* FOLLOWER
* The drain sits only one Vgs (about 0.2 V) above the source and the device must stay close
* to weak inversion to remain saturated. L = 0.55 um does that, and above L = 0.6 um the model's
* threshold is 0.1 V higher. Both lines at full count draw about 2 mA at ss_hot. Two devices let
* VREG settle at 1.473 V there, where the held line at count 31 loses the 800 MHz clock, and the
* third device lifts it to 1.515 V.
xfollow1 VDDL gate VREG VSS sky130_fd_pr__nfet_03v3_nvt w=96 l=0.55 nf=12 ad=27.8 as=27.8 pd=7 ps=23.5
xfollow2 VDDL gate VREG VSS sky130_fd_pr__nfet_03v3_nvt w=96 l=0.55 nf=12 ad=27.8 as=27.8 pd=7 ps=23.5
xfollow3 VDDL gate VREG VSS sky130_fd_pr__nfet_03v3_nvt w=96 l=0.55 nf=12 ad=27.8 as=27.8 pd=7 ps=23.5

* DECOUPLING
* 130 pF of MIM with 490 pF of thin-oxide NMOS under the same plates, 620 pF in all, which keeps
* each 0.26 pC edge packet under 0.5 mV. With two follower devices the MOS plate added 10 dB of
* rejection at 20 MHz (28 dB at 1.5 mA, against 17 to 18 dB with the MIM alone). The third device
* takes about 4 dB back (24 dB at ss_hot and count 31). The plate also lengthens the settling of VREG
* to about 20 ns at full load. The route to the two lines, about 20 fF, is part of the MIM.
xcdec VREG VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90 m=8
xcmos VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2500 $ 62,500 um2 of gate under the 64,800 um2 MIM

* BLEEDER
* 80 kohm, 20 uA, keeps the follower in conduction when the lines stop
xrbleed VREG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=11

.ends vreg
