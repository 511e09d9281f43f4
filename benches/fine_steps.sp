Fine: code changes under a running clock and supply current, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/fine_drive.inc"

* REFERENCE CODES
* Static banks at both codes of each step, which bound the stepped edges. Code 16 is fed through
* the meter.
xdrive7 pre2 in7 vdd sum_driver
xfine7 in7 out7 vdd vdd vdd 0 0 vbank 0 fine
xload7 out7 vdd split_load
xdrive15 pre2 in15 vdd sum_driver
xfine15 in15 out15 vdd vdd vdd vdd 0 vbank 0 fine
xload15 out15 vdd split_load
xdrive16 pre2 in16 vdd sum_driver
xfine16 in16 out16 0 0 0 0 vdd vmeter 0 fine
xload16 out16 vdd split_load
xdrive24 pre2 in24 vdd sum_driver
xfine24 in24 out24 0 0 0 vdd vdd vbank 0 fine
xload24 out24 vdd split_load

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

* SPARE DRIVERS
* PRE2 drives 14 SUM-like stages in both fine decks, so its edges are the same in each.
xspare0 pre2 spare0 vdd sum_driver
xspare1 pre2 spare1 vdd sum_driver
xspare2 pre2 spare2 vdd sum_driver
xspare3 pre2 spare3 vdd sum_driver
xspare4 pre2 spare4 vdd sum_driver
xspare5 pre2 spare5 vdd sum_driver
xspare6 pre2 spare6 vdd sum_driver
xspare7 pre2 spare7 vdd sum_driver

.csparam half={vdd/2}
.csparam tol_steps={tol*1e12}
.csparam first_change={start+0.1n-tck}
.csparam start_time={start}
.csparam stop_time={start+8*tck}
.save v(in16) v(out7) v(out15) v(out16) v(out24) v(out_one) v(out_many) i(vmeter)
.options method=trap
* A 10 ps step limit (125 a cycle) because the LSB is 5 to 12 ps.
.tran 1p {t0+8*step+tck} 0 10p

.control
run

* SUPPLY
meas tran meter_average avg i(vmeter) from=$&start_time to=$&stop_time
let fine_idd_ua = -meter_average*1e6
print fine_idd_ua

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
