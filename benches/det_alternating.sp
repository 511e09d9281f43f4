Detector: alternating decisions, retimed EARLY, setup and hold times and current, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/det_channels.inc"

* SUPPLIES
* The detector at 5 ps has its own supply so that its current can be measured alone.
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}

* ALTERNATING DECISIONS AT 800 MHZ
* FB leads REF by s ps on even cycles and lags it by s ps on odd cycles, so the latch flips every
* cycle and EARLY follows a cycle later.
rckp1 ckgen ckp1 40
rckn1 ckbgen ckn1 40
xref1 ckp1 ckn1 ref1 iclk1 VDD 0 ref_channel
xfbs1 fbp1 fbn1 alt_clock first=-1p second=1p
xfb1 fbp1 fbn1 fb1 VDD 0 fb_channel
xdet1 ref1 fb1 iclk1 early1 VDD 0 det
xload1 early1 VDD 0 logic_load

rckp2 ckgen ckp2 40
rckn2 ckbgen ckn2 40
xref2 ckp2 ckn2 ref2 iclk2 VDD 0 ref_channel
xfbs2 fbp2 fbn2 alt_clock first=-2p second=2p
xfb2 fbp2 fbn2 fb2 VDD 0 fb_channel
xdet2 ref2 fb2 iclk2 early2 VDD 0 det
xload2 early2 VDD 0 logic_load

rckp3 ckgen ckp3 40
rckn3 ckbgen ckn3 40
xref3 ckp3 ckn3 ref3 iclk3 VDD 0 ref_channel
xfbs3 fbp3 fbn3 alt_clock first=-3p second=3p
xfb3 fbp3 fbn3 fb3 VDD 0 fb_channel
xdet3 ref3 fb3 iclk3 early3 VDD 0 det
xload3 early3 VDD 0 logic_load

rckp4 ckgen ckp4 40
rckn4 ckbgen ckn4 40
xref4 ckp4 ckn4 ref4 iclk4 VDD 0 ref_channel
xfbs4 fbp4 fbn4 alt_clock first=-4p second=4p
xfb4 fbp4 fbn4 fb4 VDD 0 fb_channel
xdet4 ref4 fb4 iclk4 early4 VDD 0 det
xload4 early4 VDD 0 logic_load

rckp5 ckgen ckp5 40
rckn5 ckbgen ckn5 40
xref5 ckp5 ckn5 ref5 iclk5 VDD 0 ref_channel
xfbs5 fbp5 fbn5 alt_clock first=-5p second=5p
xfb5 fbp5 fbn5 fb5 VDD 0 fb_channel
xdet5 ref5 fb5 iclk5 early5 VDDT 0 det
xload5 early5 VDD 0 logic_load

* ALTERNATING DECISIONS AT 533 MHZ
* Cycles 2 to 5 take FB 1 ps first, REF 1 ps first, FB 5 ps first and REF 5 ps first.
vcks ckgens 0 pulse({cm-swing} {cm+swing} {tstart} {edge} {edge} {tck_slow/2-edge} {tck_slow})
vckbs ckbgens 0 pulse({cm+swing} {cm-swing} {tstart} {edge} {edge} {tck_slow/2-edge} {tck_slow})
rckp6 ckgens ckp6 40
rckn6 ckbgens ckn6 40
xref6 ckp6 ckn6 ref6 iclk6 VDD 0 ref_channel
xfbs6 fbp6 fbn6 quad_clock period={tck_slow} skew0=-5p skew1=5p skew2=-1p skew3=1p
xfb6 fbp6 fbn6 fb6 VDD 0 fb_channel
xdet6 ref6 fb6 iclk6 early6 VDD 0 det
xload6 early6 VDD 0 logic_load

* DUMMY DETECTOR
* On RX_B with FB tied low and its flop on ICLKB, as in the loop. EARLY must stay low.
rckpd ckbgen ckpd 40
rcknd ckgen ckn_d 40
xrefd ckpd ckn_d refd iclkd VDD 0 ref_channel
xdetd refd 0 iclkd earlyd VDD 0 det
xloadd earlyd VDD 0 logic_load

.csparam half={vdd/2}
.csparam period={tck}
.csparam slow_period={tck_slow}
.csparam first_edge={tstart}
.options method=trap
* A 4 ps step limit moved no time here by more than 0.3 ps against 2 ps at ff_cold, and took 43 % less CPU.
.tran 1p 14.2n 0 4p

.control
save v(early1) v(early2) v(early3) v(early4) v(early5) v(early6) v(earlyd) i(vddt)
save v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6)
save v(iclk1) v(iclk2) v(iclk3) v(iclk4) v(iclk5) v(iclk6)
save v(xdet1.qn) v(xdet2.qn) v(xdet3.qn) v(xdet4.qn) v(xdet5.qn) v(xdet6.qn)
save v(xdet1.xret.data) v(xdet2.xret.data) v(xdet3.xret.data) v(xdet4.xret.data) v(xdet5.xret.data)
save v(xdet6.xret.data)

* ALTERNATING RUN
run
let latch1 = v(xdet1.qn)
let latch2 = v(xdet2.qn)
let latch3 = v(xdet3.qn)
let latch4 = v(xdet4.qn)
let latch5 = v(xdet5.qn)
let latch6 = v(xdet6.qn)
let data1 = v(xdet1.xret.data)
let data2 = v(xdet2.xret.data)
let data3 = v(xdet3.xret.data)
let data4 = v(xdet4.xret.data)
let data5 = v(xdet5.xret.data)
let data6 = v(xdet6.xret.data)

* DECISIONS AND TIMES
* Even cycles are FB-first. The latch buffer's output is read 0.95 of a cycle after each CK edge
* and EARLY 1.75 cycles after it, once the next ICLK rise has taken the decision. Decisions are
* timed from the REF rise at the pin to the latch buffer's output, and EARLY from the ICLK rise
* that takes it. The setup time runs from the flop's data input, behind its delay stage, to the
* next ICLK rise, and the hold time from that ICLK rise to the next decision's edge there.
* Channels 2 to 5 are judged at cycles 2 to 9 for the wrong decisions. Channels 1 and 5 and the
* 533 MHz channel give the times of classes 0 to 7: FB-first and REF-first at 1 and 5 ps at
* 800 MHz, then the same at 533 MHz.
set wrong = 0
set wrong_near = 0
set decide_rise = 0
set decide_fall = 0
set decide_rise_best = 1
set decide_fall_best = 1
set pin_worst = 0
let setup_time = vector(8)*0 + 1
let hold_time = vector(8)*0 + 1
foreach s 1 2 3 4 5 6
  let per = period
  let last_cycle = 9
  if $s eq 6
    let per = slow_period
    let last_cycle = 5
  end
  let cycle = 2
  while cycle <= last_cycle
    let at = first_edge + (cycle - 1 + 0.95)*per
    meas tran before find latch$s at=$&at
    let at = first_edge + (cycle + 0.95)*per
    meas tran latch find latch$s at=$&at
    let at = first_edge + (cycle + 1.95)*per
    meas tran after find latch$s at=$&at
    let at = first_edge + (cycle + 1.75)*per
    meas tran flag find v(early$s) at=$&at
    let expect = (cycle - 2*floor(cycle/2)) eq 0
    let seen = flag gt half
    let flipped = ((latch lt half) eq expect) & ((before lt half) ne expect)
    let flipped_next = (after lt half) ne expect
    if (seen ne expect) | (flipped eq 0)
      if ($s eq 1) | ($s eq 6)
        let total = $wrong_near + 1
        set wrong_near = $&total
      else
        let total = $wrong + 1
        set wrong = $&total
      end
    else
      let ref_from = first_edge + cycle*per
      meas tran ref_time when v(ref$s)=$&half rise=1 td=$&ref_from
      meas tran latch_time when latch$s=$&half cross=1 td=$&ref_time
      meas tran data_time when data$s=$&half cross=1 td=$&latch_time
      let ref_from = first_edge + (cycle + 1)*per
      meas tran next_ref when v(ref$s)=$&half rise=1 td=$&ref_from
      meas tran clock_time when v(iclk$s)=$&half rise=1 td=$&next_ref
      meas tran pin_time when v(early$s)=$&half cross=1 td=$&clock_time
      let taken = latch_time - ref_time
      if expect
        if taken > $decide_rise
          set decide_rise = $&taken
        end
        if taken < $decide_rise_best
          set decide_rise_best = $&taken
        end
      else
        if taken > $decide_fall
          set decide_fall = $&taken
        end
        if taken < $decide_fall_best
          set decide_fall_best = $&taken
        end
      end
      if (pin_time - clock_time) > $pin_worst
        let worst = pin_time - clock_time
        set pin_worst = $&worst
      end
      let class = -1
      if ($s eq 1) | ($s eq 5)
        let class = (1 - expect) + ($s eq 5)*2
      end
      if ($s eq 6)
        let class = 4 + cycle - 2
      end
      if class >= 0
        let setup = clock_time - data_time
        if setup < setup_time[class]
          let setup_time[class] = setup
        end
        let hold = 0
        if flipped_next
          meas tran next_latch when latch$s=$&half cross=1 td=$&next_ref
          meas tran next_data when data$s=$&half cross=1 td=$&next_latch
          let hold = next_data - clock_time
        end
        if hold < hold_time[class]
          let hold_time[class] = hold
        end
      end
    end
    let cycle = cycle + 1
  end
end

* A class never timed reads -1 s, and a decision the next cycle did not move keeps 0 hold time.
let setup_time = setup_time - 2*(setup_time gt 0.5)
let hold_time = hold_time - 2*(hold_time gt 0.5)
let det_wrong_decisions = $wrong
let early_wrong_decisions = $wrong_near
let det_rise_ps = $decide_rise*1e12
let det_fall_ps = $decide_fall*1e12
let det_rise_min_ps = $decide_rise_best*1e12
let det_fall_min_ps = $decide_fall_best*1e12
let det_rise_fall_ps = ($decide_rise - $decide_fall)*1e12
if ($decide_rise eq 0) | ($decide_fall eq 0)
  let det_rise_ps = 9999
  let det_fall_ps = 9999
end
let early_clock_to_pin_ps = $pin_worst*1e12
let setup_time_fb1_800_ps = setup_time[0]*1e12
let setup_time_ref1_800_ps = setup_time[1]*1e12
let setup_time_fb5_800_ps = setup_time[2]*1e12
let setup_time_ref5_800_ps = setup_time[3]*1e12
let setup_time_fb1_533_ps = setup_time[4]*1e12
let setup_time_ref1_533_ps = setup_time[5]*1e12
let setup_time_fb5_533_ps = setup_time[6]*1e12
let setup_time_ref5_533_ps = setup_time[7]*1e12
let hold_time_fb1_800_ps = hold_time[0]*1e12
let hold_time_ref1_800_ps = hold_time[1]*1e12
let hold_time_fb5_800_ps = hold_time[2]*1e12
let hold_time_ref5_800_ps = hold_time[3]*1e12
let hold_time_fb1_533_ps = hold_time[4]*1e12
let hold_time_ref1_533_ps = hold_time[5]*1e12
let hold_time_fb5_533_ps = hold_time[6]*1e12
let hold_time_ref5_533_ps = hold_time[7]*1e12

* CURRENT AND DUMMY
let from_time = first_edge + 2*period
let to_time = first_edge + 10*period
meas tran det_supply avg i(vddt) from=$&from_time to=$&to_time
let det_idd_ua = -det_supply*1e6
meas tran early_dummy max v(earlyd) from=$&from_time to=$&to_time
let dummy_early_mv = early_dummy*1e3

print det_wrong_decisions early_wrong_decisions det_rise_ps det_fall_ps det_rise_min_ps det_fall_min_ps det_rise_fall_ps
print early_clock_to_pin_ps det_idd_ua dummy_early_mv
print setup_time_fb1_800_ps setup_time_ref1_800_ps setup_time_fb5_800_ps setup_time_ref5_800_ps
print setup_time_fb1_533_ps setup_time_ref1_533_ps setup_time_fb5_533_ps setup_time_ref5_533_ps
print hold_time_fb1_800_ps hold_time_ref1_800_ps hold_time_fb5_800_ps hold_time_ref5_800_ps
print hold_time_fb1_533_ps hold_time_ref1_533_ps hold_time_fb5_533_ps hold_time_ref5_533_ps
quit
.endc

.end
