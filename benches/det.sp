det bench: aperture offset, output timing and current of the detector at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/det.sp

.param tck=1.25n edge=60p tstart=0.5n

* PIN DRIVER
* A copy of the receiver output stage, loaded by a copy of the clkbuf input as in the loop.
.subckt pin_driver IN OUT VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 buf OUT VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn3 buf OUT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pin_driver

* SUPPLIES
* The toggling detector has its own supply so that its current can be measured alone.
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}

* REF SOURCE
vref refgen 0 pulse(0 {vdd} {tstart} {edge} {edge} {tck/2-edge} {tck})

* SKEWED DETECTORS
* Each detector has its own pair of drivers, and its FB source is shifted by the skew
* in its name (m for minus, p for plus, in ps).
vfb_m20 fbgen_m20 0 pulse(0 {vdd} {tstart-20p} {edge} {edge} {tck/2-edge} {tck})
rref_m20 refgen refin_m20 40
rfb_m20 fbgen_m20 fbin_m20 40
xdref_m20 refin_m20 ref_m20 VDD 0 pin_driver
xdfb_m20 fbin_m20 fb_m20 VDD 0 pin_driver
xdet_m20 ref_m20 fb_m20 early_m20 VDD 0 det
vfb_m16 fbgen_m16 0 pulse(0 {vdd} {tstart-16p} {edge} {edge} {tck/2-edge} {tck})
rref_m16 refgen refin_m16 40
rfb_m16 fbgen_m16 fbin_m16 40
xdref_m16 refin_m16 ref_m16 VDD 0 pin_driver
xdfb_m16 fbin_m16 fb_m16 VDD 0 pin_driver
xdet_m16 ref_m16 fb_m16 early_m16 VDD 0 det
vfb_m12 fbgen_m12 0 pulse(0 {vdd} {tstart-12p} {edge} {edge} {tck/2-edge} {tck})
rref_m12 refgen refin_m12 40
rfb_m12 fbgen_m12 fbin_m12 40
xdref_m12 refin_m12 ref_m12 VDD 0 pin_driver
xdfb_m12 fbin_m12 fb_m12 VDD 0 pin_driver
xdet_m12 ref_m12 fb_m12 early_m12 VDD 0 det
vfb_m8 fbgen_m8 0 pulse(0 {vdd} {tstart-8p} {edge} {edge} {tck/2-edge} {tck})
rref_m8 refgen refin_m8 40
rfb_m8 fbgen_m8 fbin_m8 40
xdref_m8 refin_m8 ref_m8 VDD 0 pin_driver
xdfb_m8 fbin_m8 fb_m8 VDD 0 pin_driver
xdet_m8 ref_m8 fb_m8 early_m8 VDD 0 det
vfb_m6 fbgen_m6 0 pulse(0 {vdd} {tstart-6p} {edge} {edge} {tck/2-edge} {tck})
rref_m6 refgen refin_m6 40
rfb_m6 fbgen_m6 fbin_m6 40
xdref_m6 refin_m6 ref_m6 VDD 0 pin_driver
xdfb_m6 fbin_m6 fb_m6 VDD 0 pin_driver
xdet_m6 ref_m6 fb_m6 early_m6 VDD 0 det
vfb_m4 fbgen_m4 0 pulse(0 {vdd} {tstart-4p} {edge} {edge} {tck/2-edge} {tck})
rref_m4 refgen refin_m4 40
rfb_m4 fbgen_m4 fbin_m4 40
xdref_m4 refin_m4 ref_m4 VDD 0 pin_driver
xdfb_m4 fbin_m4 fb_m4 VDD 0 pin_driver
xdet_m4 ref_m4 fb_m4 early_m4 VDD 0 det
vfb_m2 fbgen_m2 0 pulse(0 {vdd} {tstart-2p} {edge} {edge} {tck/2-edge} {tck})
rref_m2 refgen refin_m2 40
rfb_m2 fbgen_m2 fbin_m2 40
xdref_m2 refin_m2 ref_m2 VDD 0 pin_driver
xdfb_m2 fbin_m2 fb_m2 VDD 0 pin_driver
xdet_m2 ref_m2 fb_m2 early_m2 VDD 0 det
vfb_p0 fbgen_p0 0 pulse(0 {vdd} {tstart+0p} {edge} {edge} {tck/2-edge} {tck})
rref_p0 refgen refin_p0 40
rfb_p0 fbgen_p0 fbin_p0 40
xdref_p0 refin_p0 ref_p0 VDD 0 pin_driver
xdfb_p0 fbin_p0 fb_p0 VDD 0 pin_driver
xdet_p0 ref_p0 fb_p0 early_p0 VDD 0 det
vfb_p2 fbgen_p2 0 pulse(0 {vdd} {tstart+2p} {edge} {edge} {tck/2-edge} {tck})
rref_p2 refgen refin_p2 40
rfb_p2 fbgen_p2 fbin_p2 40
xdref_p2 refin_p2 ref_p2 VDD 0 pin_driver
xdfb_p2 fbin_p2 fb_p2 VDD 0 pin_driver
xdet_p2 ref_p2 fb_p2 early_p2 VDD 0 det
vfb_p4 fbgen_p4 0 pulse(0 {vdd} {tstart+4p} {edge} {edge} {tck/2-edge} {tck})
rref_p4 refgen refin_p4 40
rfb_p4 fbgen_p4 fbin_p4 40
xdref_p4 refin_p4 ref_p4 VDD 0 pin_driver
xdfb_p4 fbin_p4 fb_p4 VDD 0 pin_driver
xdet_p4 ref_p4 fb_p4 early_p4 VDD 0 det
vfb_p6 fbgen_p6 0 pulse(0 {vdd} {tstart+6p} {edge} {edge} {tck/2-edge} {tck})
rref_p6 refgen refin_p6 40
rfb_p6 fbgen_p6 fbin_p6 40
xdref_p6 refin_p6 ref_p6 VDD 0 pin_driver
xdfb_p6 fbin_p6 fb_p6 VDD 0 pin_driver
xdet_p6 ref_p6 fb_p6 early_p6 VDD 0 det
vfb_p8 fbgen_p8 0 pulse(0 {vdd} {tstart+8p} {edge} {edge} {tck/2-edge} {tck})
rref_p8 refgen refin_p8 40
rfb_p8 fbgen_p8 fbin_p8 40
xdref_p8 refin_p8 ref_p8 VDD 0 pin_driver
xdfb_p8 fbin_p8 fb_p8 VDD 0 pin_driver
xdet_p8 ref_p8 fb_p8 early_p8 VDD 0 det
vfb_p12 fbgen_p12 0 pulse(0 {vdd} {tstart+12p} {edge} {edge} {tck/2-edge} {tck})
rref_p12 refgen refin_p12 40
rfb_p12 fbgen_p12 fbin_p12 40
xdref_p12 refin_p12 ref_p12 VDD 0 pin_driver
xdfb_p12 fbin_p12 fb_p12 VDD 0 pin_driver
xdet_p12 ref_p12 fb_p12 early_p12 VDD 0 det
vfb_p16 fbgen_p16 0 pulse(0 {vdd} {tstart+16p} {edge} {edge} {tck/2-edge} {tck})
rref_p16 refgen refin_p16 40
rfb_p16 fbgen_p16 fbin_p16 40
xdref_p16 refin_p16 ref_p16 VDD 0 pin_driver
xdfb_p16 fbin_p16 fb_p16 VDD 0 pin_driver
xdet_p16 ref_p16 fb_p16 early_p16 VDD 0 det
vfb_p20 fbgen_p20 0 pulse(0 {vdd} {tstart+20p} {edge} {edge} {tck/2-edge} {tck})
rref_p20 refgen refin_p20 40
rfb_p20 fbgen_p20 fbin_p20 40
xdref_p20 refin_p20 ref_p20 VDD 0 pin_driver
xdfb_p20 fbin_p20 fb_p20 VDD 0 pin_driver
xdet_p20 ref_p20 fb_p20 early_p20 VDD 0 det

* TOGGLING DETECTOR
* FB runs at half rate, 100 ps ahead of every other REF rise, so the decision alternates
* and EARLY changes every cycle, as in lock. det_valid_ps is taken on a cycle where REF decides.
vfb_t fbgen_t 0 pulse(0 {vdd} {tstart-100p} {edge} {edge} {tck/2-edge} {2*tck})
rref_t refgen refin_t 40
rfb_t fbgen_t fbin_t 40
xdref_t refin_t ref_t VDD 0 pin_driver
xdfb_t fbin_t fb_t VDD 0 pin_driver
xdet_t ref_t fb_t early_t VDDT 0 det

* DUMMY DETECTOR
* FB tied low as on RX_B, EARLY must stay low
rref_d refgen refin_d 40
xdref_d refin_d ref_d VDD 0 pin_driver
xdet_d ref_d 0 early_d VDD 0 det

.options method=trap
* 5 ps steps, finer than the usual 25 ps because the skews are a few ps. The decisions
* came out the same with 1 ps steps.
.tran 5p 5.5n

* PIN SKEWS AND DECISIONS
* Skews are taken at the detector pins on the third cycle, decisions just before the fifth
* REF rise.
.meas tran skew_m20 trig v(ref_m20) val={vdd/2} rise=3 targ v(fb_m20) val={vdd/2} rise=3
.meas tran flag_m20 find v(early_m20) at={tstart+3.9*tck}
.meas tran skew_m16 trig v(ref_m16) val={vdd/2} rise=3 targ v(fb_m16) val={vdd/2} rise=3
.meas tran flag_m16 find v(early_m16) at={tstart+3.9*tck}
.meas tran skew_m12 trig v(ref_m12) val={vdd/2} rise=3 targ v(fb_m12) val={vdd/2} rise=3
.meas tran flag_m12 find v(early_m12) at={tstart+3.9*tck}
.meas tran skew_m8 trig v(ref_m8) val={vdd/2} rise=3 targ v(fb_m8) val={vdd/2} rise=3
.meas tran flag_m8 find v(early_m8) at={tstart+3.9*tck}
.meas tran skew_m6 trig v(ref_m6) val={vdd/2} rise=3 targ v(fb_m6) val={vdd/2} rise=3
.meas tran flag_m6 find v(early_m6) at={tstart+3.9*tck}
.meas tran skew_m4 trig v(ref_m4) val={vdd/2} rise=3 targ v(fb_m4) val={vdd/2} rise=3
.meas tran flag_m4 find v(early_m4) at={tstart+3.9*tck}
.meas tran skew_m2 trig v(ref_m2) val={vdd/2} rise=3 targ v(fb_m2) val={vdd/2} rise=3
.meas tran flag_m2 find v(early_m2) at={tstart+3.9*tck}
.meas tran skew_p0 trig v(ref_p0) val={vdd/2} rise=3 targ v(fb_p0) val={vdd/2} rise=3
.meas tran flag_p0 find v(early_p0) at={tstart+3.9*tck}
.meas tran skew_p2 trig v(ref_p2) val={vdd/2} rise=3 targ v(fb_p2) val={vdd/2} rise=3
.meas tran flag_p2 find v(early_p2) at={tstart+3.9*tck}
.meas tran skew_p4 trig v(ref_p4) val={vdd/2} rise=3 targ v(fb_p4) val={vdd/2} rise=3
.meas tran flag_p4 find v(early_p4) at={tstart+3.9*tck}
.meas tran skew_p6 trig v(ref_p6) val={vdd/2} rise=3 targ v(fb_p6) val={vdd/2} rise=3
.meas tran flag_p6 find v(early_p6) at={tstart+3.9*tck}
.meas tran skew_p8 trig v(ref_p8) val={vdd/2} rise=3 targ v(fb_p8) val={vdd/2} rise=3
.meas tran flag_p8 find v(early_p8) at={tstart+3.9*tck}
.meas tran skew_p12 trig v(ref_p12) val={vdd/2} rise=3 targ v(fb_p12) val={vdd/2} rise=3
.meas tran flag_p12 find v(early_p12) at={tstart+3.9*tck}
.meas tran skew_p16 trig v(ref_p16) val={vdd/2} rise=3 targ v(fb_p16) val={vdd/2} rise=3
.meas tran flag_p16 find v(early_p16) at={tstart+3.9*tck}
.meas tran skew_p20 trig v(ref_p20) val={vdd/2} rise=3 targ v(fb_p20) val={vdd/2} rise=3
.meas tran flag_p20 find v(early_p20) at={tstart+3.9*tck}

* OFFSET
* Each detector that reports EARLY adds the width of its skew cell, so the sum ends at
* the midpoint between the last EARLY and the first late detector.
.meas tran sum0 param='(1.5*skew_m20-0.5*skew_m16)'
.meas tran sum1 param='sum0+flag_m20*(skew_m16-skew_m20)/vdd'
.meas tran sum2 param='sum1+flag_m16*(skew_m12-skew_m20)/2/vdd'
.meas tran sum3 param='sum2+flag_m12*(skew_m8-skew_m16)/2/vdd'
.meas tran sum4 param='sum3+flag_m8*(skew_m6-skew_m12)/2/vdd'
.meas tran sum5 param='sum4+flag_m6*(skew_m4-skew_m8)/2/vdd'
.meas tran sum6 param='sum5+flag_m4*(skew_m2-skew_m6)/2/vdd'
.meas tran sum7 param='sum6+flag_m2*(skew_p0-skew_m4)/2/vdd'
.meas tran sum8 param='sum7+flag_p0*(skew_p2-skew_m2)/2/vdd'
.meas tran sum9 param='sum8+flag_p2*(skew_p4-skew_p0)/2/vdd'
.meas tran sum10 param='sum9+flag_p4*(skew_p6-skew_p2)/2/vdd'
.meas tran sum11 param='sum10+flag_p6*(skew_p8-skew_p4)/2/vdd'
.meas tran sum12 param='sum11+flag_p8*(skew_p12-skew_p6)/2/vdd'
.meas tran sum13 param='sum12+flag_p12*(skew_p16-skew_p8)/2/vdd'
.meas tran sum14 param='sum13+flag_p16*(skew_p20-skew_p12)/2/vdd'
.meas tran sum15 param='sum14+flag_p20*(skew_p20-skew_p16)/vdd'
.meas tran det_offset_ps param='sum15*1e12'

* OUTPUT TIMING AND CURRENT
.meas tran t_valid trig v(ref_t) val={vdd/2} rise=4 targ v(early_t) val={0.1*vdd} td={tstart+2.9*tck} fall=1
.meas tran det_valid_ps param='t_valid*1e12'
.meas tran i_det avg i(vddt) from={tstart+tck} to={tstart+3*tck}
.meas tran det_idd_ua param='-i_det*1e6'
.meas tran early_dummy max v(early_d) from={tstart+tck} to={tstart+3.9*tck}
.meas tran dummy_early_mv param='early_dummy*1e3'

.end
