fine delay bank: delay against code, linearity, supply current and code changes under a running clock

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/fine.sp

.param tck=1.25n
.param edge=80p
.param start=4.8n
.param tol=10p ; allowed beyond the old and new edges, as in the loop handoff case

* SUPPLIES
vdd vdd 0 {vdd}
vbank vbank 0 {vdd}
vmeter vmeter 0 {vdd}

* CLOCK
* The source and two kit inverters stand in for the pulse path ahead of SUM.
vclock clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {tck/2-edge} {tck})
rclock clock_source clock_pad 40
xpre1_n pre1 clock_pad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1_p pre1 clock_pad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_n pre2 pre1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_p pre2 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SUM-LIKE OUTPUT STAGE
* Same drive as the SUM output (2.5 um PMOS, 1.4 um NMOS) and the same route estimate.
.subckt sum_driver in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwire out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

* SPLIT INPUT
* About 5 fF of gate, with its own output loaded so that the Miller charge is real.
.subckt split_load in vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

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
xfine16 in16 out16 0 0 0 0 vdd vmeter 0 fine
xload16 out16 vdd split_load
xdrive17 pre2 in17 vdd sum_driver
xfine17 in17 out17 vdd 0 0 0 vdd vbank 0 fine
xload17 out17 vdd split_load
xdrive24 pre2 in24 vdd sum_driver
xfine24 in24 out24 0 0 0 vdd vdd vbank 0 fine
xload24 out24 vdd split_load
xdrive31 pre2 in31 vdd sum_driver
xfine31 in31 out31 vdd vdd vdd vdd vdd vbank 0 fine
xload31 out31 vdd split_load

* CODE CHANGES
* Each bit steps every two cycles, and step j lands j/8 of a cycle later in the cycle than
* the first, so the steps sweep the whole clock period. Every bit flips at every step.
.param t0={start+0.1n}
.param step={2*tck+tck/8}
.param rise=50p
vstep_a step_a 0 pwl(0 0
+ {t0} 0 {t0+rise} {vdd}
+ {t0+step} {vdd} {t0+step+rise} 0
+ {t0+2*step} 0 {t0+2*step+rise} {vdd}
+ {t0+3*step} {vdd} {t0+3*step+rise} 0
+ {t0+4*step} 0 {t0+4*step+rise} {vdd}
+ {t0+5*step} {vdd} {t0+5*step+rise} 0
+ {t0+6*step} 0 {t0+6*step+rise} {vdd}
+ {t0+7*step} {vdd} {t0+7*step+rise} 0)
vstep_b step_b 0 pwl(0 {vdd}
+ {t0} {vdd} {t0+rise} 0
+ {t0+step} 0 {t0+step+rise} {vdd}
+ {t0+2*step} {vdd} {t0+2*step+rise} 0
+ {t0+3*step} 0 {t0+3*step+rise} {vdd}
+ {t0+4*step} {vdd} {t0+4*step+rise} 0
+ {t0+5*step} 0 {t0+5*step+rise} {vdd}
+ {t0+6*step} {vdd} {t0+6*step+rise} 0
+ {t0+7*step} 0 {t0+7*step+rise} {vdd})
rstep_a step_a code_a 50
rstep_b step_b code_b 50

* 15 and 16 alternate (one LSB), 7 and 24 alternate (17 LSB)
xdrive_one pre2 in_one vdd sum_driver
xfine_one in_one out_one code_b code_b code_b code_b code_a vbank 0 fine
xload_one out_one vdd split_load
xdrive_many pre2 in_many vdd sum_driver
xfine_many in_many out_many code_b code_b code_b code_a code_a vbank 0 fine
xload_many out_many vdd split_load

* FULL-RANGE STEPS
* 0 to 31 and back, each landing early in the IN high half.
.param jump_up=8.8n
.param jump_down=16.3n
vjump jump_source 0 pwl(0 0 {jump_up} 0 {jump_up+rise} {vdd} {jump_down} {vdd} {jump_down+rise} 0)
rjump jump_source code_jump 50
xdrive_jump pre2 in_jump vdd sum_driver
xfine_jump in_jump out_jump code_jump code_jump code_jump code_jump code_jump vbank 0 fine
xload_jump out_jump vdd split_load

.csparam half={vdd/2}
.csparam tol_steps={tol*1e12}
.csparam first_change={start+0.1n-tck}
.csparam start_time={start}
.csparam stop_time={start+8*tck}
.csparam half_period={tck/2}
.csparam after_up={jump_up+tck/2}
.csparam after_down={jump_down+tck/2}
* Only the measured nodes are kept, because the whole deck at 1 ps steps needs about 2 GB.
.save v(in_jump) v(out_jump)
.save v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in7) v(out7)
.save v(in8) v(out8) v(in15) v(out15) v(in16) v(out16) v(in17) v(out17) v(in24) v(out24)
.save v(in31) v(out31) v(out_one) v(out_many) i(vmeter)
.options method=trap
* A 10 ps step limit (125 a cycle) because the LSB is 5 to 12 ps.
.tran 1p {t0+8*step+tck} 0 10p

.control
run

* DELAY AGAINST CODE
foreach code 0 1 2 3 4 7 8 15 16 17 24 31
  meas tran delay$code trig v(in$code) val=$&half rise=4 targ v(out$code) val=$&half rise=4
end
meas tran fall0 trig v(in0) val=$&half fall=4 targ v(out0) val=$&half fall=4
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

* SUPPLY
meas tran meter_average avg i(vmeter) from=$&start_time to=$&stop_time
let fine_idd_ua = -meter_average*1e6
print fine_idd_ua

* SETTLING AFTER A FULL-RANGE STEP
* The first IN edges at least half a period after the step are compared with the static bank at
* the new code on the same cycle.
* The bank delay can exceed the period, so each output edge is looked for within half a period
* of where the static delay puts it.
let settle_worst = 0
meas tran up_rise_in when v(in_jump)=$&half rise=1 td=$&after_up
meas tran up_rise_ref_in when v(in31)=$&half rise=1 td=$&after_up
let up_rise_expected = up_rise_in + delay31 - half_period
meas tran up_rise_out when v(out_jump)=$&half rise=1 td=$&up_rise_expected
meas tran up_rise_ref_out when v(out31)=$&half rise=1 td=$&up_rise_expected
let settle_up_rise_ps = ((up_rise_out - up_rise_in) - (up_rise_ref_out - up_rise_ref_in))*1e12
if abs(settle_up_rise_ps) gt settle_worst
  let settle_worst = abs(settle_up_rise_ps)
end
meas tran up_fall_in when v(in_jump)=$&half fall=1 td=$&after_up
meas tran up_fall_ref_in when v(in31)=$&half fall=1 td=$&after_up
let up_fall_expected = up_fall_in + fall31 - half_period
meas tran up_fall_out when v(out_jump)=$&half fall=1 td=$&up_fall_expected
meas tran up_fall_ref_out when v(out31)=$&half fall=1 td=$&up_fall_expected
let settle_up_fall_ps = ((up_fall_out - up_fall_in) - (up_fall_ref_out - up_fall_ref_in))*1e12
if abs(settle_up_fall_ps) gt settle_worst
  let settle_worst = abs(settle_up_fall_ps)
end
meas tran down_rise_in when v(in_jump)=$&half rise=1 td=$&after_down
meas tran down_rise_ref_in when v(in0)=$&half rise=1 td=$&after_down
let down_rise_expected = down_rise_in + delay0 - half_period
meas tran down_rise_out when v(out_jump)=$&half rise=1 td=$&down_rise_expected
meas tran down_rise_ref_out when v(out0)=$&half rise=1 td=$&down_rise_expected
let settle_down_rise_ps = ((down_rise_out - down_rise_in) - (down_rise_ref_out - down_rise_ref_in))*1e12
if abs(settle_down_rise_ps) gt settle_worst
  let settle_worst = abs(settle_down_rise_ps)
end
meas tran down_fall_in when v(in_jump)=$&half fall=1 td=$&after_down
meas tran down_fall_ref_in when v(in0)=$&half fall=1 td=$&after_down
let down_fall_expected = down_fall_in + fall0 - half_period
meas tran down_fall_out when v(out_jump)=$&half fall=1 td=$&down_fall_expected
meas tran down_fall_ref_out when v(out0)=$&half fall=1 td=$&down_fall_expected
let settle_down_fall_ps = ((down_fall_out - down_fall_in) - (down_fall_ref_out - down_fall_ref_in))*1e12
if abs(settle_down_fall_ps) gt settle_worst
  let settle_worst = abs(settle_down_fall_ps)
end
let fine_settle_ps = settle_worst
print settle_up_rise_ps settle_up_fall_ps settle_down_rise_ps settle_down_fall_ps
print fine_settle_ps

* CODE CHANGES
* Each edge of a stepped instance must land between the same edges of its two static codes,
* widened by tol, and it must have as many edges as they have. Rising edges are judged on the
* outputs and falling edges on their complements. A step that lands at the end of the take
* window can leave a mixed code for one cycle, and this check counts it.
linearize v(out15) v(out16) v(out7) v(out24) v(out_one) v(out_many)
let w = tol_steps
let reach = 300
let count = length(v(out15))
let high = count - 1 - reach
let first = floor(first_change*1e12)
let length_checked = high - first + 1
let top = count - 1
let before = first - w
let after = first + w
let high_before = high - w
let high_after = high + w
let ahead = first + reach
let behind = first - reach
let high_behind = high - reach
let next = first + 1
let high_prior = high - 1
let edges_ref = 0
let wrong_ps = 0

foreach step_size 1 17
  if $step_size eq 1
    let low_code = v(out15) gt half
    let high_code = v(out16) gt half
    let stepped = v(out_one) gt half
  else
    let low_code = v(out7) gt half
    let high_code = v(out24) gt half
    let stepped = v(out_many) gt half
  end
  foreach polarity 0 1
    let a = $polarity + (1 - 2*$polarity)*low_code
    let b = $polarity + (1 - 2*$polarity)*high_code
    let d = $polarity + (1 - 2*$polarity)*stepped
    let both_low = (1-a)*(1-b)
    let both_high = a*b
    let early = both_low[$&before,$&high_before]*both_low[$&first,$&high]*both_low[$&after,$&high_after]*both_high[$&ahead,$&top]
    let late = both_high[$&before,$&high_before]*both_high[$&first,$&high]*both_high[$&after,$&high_after]*both_low[$&behind,$&high_behind]
    let bad = early*d[$&first,$&high] + late*(1-d[$&first,$&high])
    let reference = mean(a[$&next,$&high]*(1-a[$&first,$&high_prior]))*length_checked
    let seen = mean(d[$&next,$&high]*(1-d[$&first,$&high_prior]))*length_checked
    let wrong_ps = wrong_ps + mean(bad)*length_checked + (abs(seen - reference) gt 0.5)
    let edges_ref = edges_ref + reference
  end
end

* The sum counts picoseconds spent on the wrong side of the allowed window, plus one for
* every edge count that differs.
let fine_glitch_ps = wrong_ps
let fine_glitch_free = wrong_ps eq 0
print edges_ref fine_glitch_ps
print fine_glitch_free
quit
.endc

.end
