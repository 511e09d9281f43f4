.subckt vreg VDDL VREG VSS

* GATE FILTER
* 150 kohm and 10 pF put the corner near 110 kHz, 45 dB down at 20 MHz. The time constant is 1.5 us
* and every bench presets the gate node with .ic.
xrfilt VDDL gate VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
xcfilt gate VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* FOLLOWER
* The drain sits only one Vgs (about 0.2 V) above the source and the device must stay close to weak
* inversion to remain saturated. L = 0.55 um does that at 0.65 mA, and the drain feed-through is then
* about -16 dB before the decoupling. Above L = 0.6 um the model's threshold is 0.1 V higher, which
* would pull VREG down to 1.5 V at tt. W = 96 um puts VREG at 1.6 V at tt.
xfollow VDDL gate VREG VSS sky130_fd_pr__nfet_03v3_nvt w=96 l=0.55 nf=12 ad=27.8 as=27.8 pd=7 ps=23.5

* DECOUPLING
* 130 pF brings the 20 MHz ripple under 5 mV and keeps each 0.26 pC edge packet under 3 mV. The
* route to the two lines, about 20 fF, is part of this plate.
xcdec VREG VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90 m=8

* BLEEDER
* 80 kohm, 20 uA, keeps the follower in conduction when the lines stop
xrbleed VREG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=11

.ends vreg
