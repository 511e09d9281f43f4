Fine: delay against code, linearity and edge skew at static codes, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/fine_drive.inc"

* STATIC CODES
xdrive0 pre2 in0 vdd sum_driver
xfine0 in0 out0 0 0 0 0 0 vbank 0 fine
xload0 out0 vdd split_load
xdrive1 pre2 in1 vdd sum_driver
xfine1 in1 out1 vdd 0 0 0 0 vbank 0 fine
xload1 out1 vdd split_load
xdrive2 pre2 in2 vdd sum_driver
xfine2 in2 out2 0 vdd 0 0 0 vbank 0 fine
xload2 out2 vdd split_load
xdrive3 pre2 in3 vdd sum_driver
xfine3 in3 out3 vdd vdd 0 0 0 vbank 0 fine
xload3 out3 vdd split_load
xdrive4 pre2 in4 vdd sum_driver
xfine4 in4 out4 0 0 vdd 0 0 vbank 0 fine
xload4 out4 vdd split_load
xdrive7 pre2 in7 vdd sum_driver
xfine7 in7 out7 vdd vdd vdd 0 0 vbank 0 fine
xload7 out7 vdd split_load
xdrive8 pre2 in8 vdd sum_driver
xfine8 in8 out8 0 0 0 vdd 0 vbank 0 fine
xload8 out8 vdd split_load
xdrive15 pre2 in15 vdd sum_driver
xfine15 in15 out15 vdd vdd vdd vdd 0 vbank 0 fine
xload15 out15 vdd split_load
xdrive16 pre2 in16 vdd sum_driver
xfine16 in16 out16 0 0 0 0 vdd vbank 0 fine
xload16 out16 vdd split_load
xdrive17 pre2 in17 vdd sum_driver
xfine17 in17 out17 vdd 0 0 0 vdd vbank 0 fine
xload17 out17 vdd split_load
xdrive31 pre2 in31 vdd sum_driver
xfine31 in31 out31 vdd vdd vdd vdd vdd vbank 0 fine
xload31 out31 vdd split_load


* SPARE DRIVERS
* PRE2 drives 14 SUM-like stages in both fine decks, so its edges are the same in each.
xspare0 pre2 spare0 vdd sum_driver
xspare1 pre2 spare1 vdd sum_driver
xspare2 pre2 spare2 vdd sum_driver

.csparam half={vdd/2}
.options method=trap
* A 10 ps step limit (125 a cycle) because the LSB is 5 to 12 ps. The fourth falling edges are the
* last ones timed.
.tran 1p {start+tck} 0 10p

.control
run

* DELAY AGAINST CODE
foreach code 0 1 2 3 4 7 8 15 16 17 31
  meas tran delay$code trig v(in$code) val=$&half rise=4 targ v(out$code) val=$&half rise=4
end
meas tran fall16 trig v(in16) val=$&half fall=4 targ v(out16) val=$&half fall=4
meas tran fall31 trig v(in31) val=$&half fall=4 targ v(out31) val=$&half fall=4
let fine_c0_ps = delay0*1e12
let fine_c16_ps = delay16*1e12
let fine_c31_ps = delay31*1e12
let fine_range_ps = (delay31 - delay0)*1e12
let fine_lsb_ps = fine_range_ps/31
let fine_skew_c16_ps = (delay16 - fall16)*1e12
let fine_skew_c31_ps = (delay31 - fall31)*1e12
print fine_c0_ps fine_c16_ps fine_c31_ps fine_range_ps fine_lsb_ps fine_skew_c16_ps fine_skew_c31_ps

* LINEARITY
let steps = vector(7)
let steps[0] = delay1 - delay0
let steps[1] = delay2 - delay1
let steps[2] = delay3 - delay2
let steps[3] = delay4 - delay3
let steps[4] = delay8 - delay7
let steps[5] = delay16 - delay15
let steps[6] = delay17 - delay16
let step_error = abs(steps/(fine_lsb_ps*1e-12) - 1)
let fine_dnl_lsb = vecmax(step_error)
print fine_dnl_lsb

quit
.endc

.end
