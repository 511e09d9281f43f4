Detector: alternating decisions, EARLY timing and current at 800 MHz, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/det_channels.inc"

* SUPPLIES
* The detector at 5 ps has its own supply so that its current can be measured alone.
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}

* ALTERNATING DECISIONS
* FB leads REF by s ps on even cycles and lags it by s ps on odd cycles, so EARLY rises and
* falls every cycle.
rckp2 ckgen ckp2 40
rckn2 ckbgen ckn2 40
xref2 ckp2 ckn2 ref2 VDD 0 ref_channel
xfbs2 fbp2 fbn2 alt_clock first=-2p second=2p
xfb2 fbp2 fbn2 fb2 VDD 0 fb_channel
xdet2 ref2 fb2 early2 VDD 0 det
xload2 early2 VDD 0 logic_load

rckp3 ckgen ckp3 40
rckn3 ckbgen ckn3 40
xref3 ckp3 ckn3 ref3 VDD 0 ref_channel
xfbs3 fbp3 fbn3 alt_clock first=-3p second=3p
xfb3 fbp3 fbn3 fb3 VDD 0 fb_channel
xdet3 ref3 fb3 early3 VDD 0 det
xload3 early3 VDD 0 logic_load

rckp4 ckgen ckp4 40
rckn4 ckbgen ckn4 40
xref4 ckp4 ckn4 ref4 VDD 0 ref_channel
xfbs4 fbp4 fbn4 alt_clock first=-4p second=4p
xfb4 fbp4 fbn4 fb4 VDD 0 fb_channel
xdet4 ref4 fb4 early4 VDD 0 det
xload4 early4 VDD 0 logic_load

rckp5 ckgen ckp5 40
rckn5 ckbgen ckn5 40
xref5 ckp5 ckn5 ref5 VDD 0 ref_channel
xfbs5 fbp5 fbn5 alt_clock first=-5p second=5p
xfb5 fbp5 fbn5 fb5 VDD 0 fb_channel
xdet5 ref5 fb5 early5 VDDT 0 det
xload5 early5 VDD 0 logic_load

* DUMMY DETECTOR
* On RX_B with FB tied low, as in the loop. EARLY must stay low.
rckpd ckbgen ckpd 40
rcknd ckgen ckn_d 40
xrefd ckpd ckn_d refd VDD 0 ref_channel
xdetd refd 0 earlyd VDD 0 det
xloadd earlyd VDD 0 logic_load

.csparam half={vdd/2}
.csparam period={tck}
.csparam first_edge={tstart}
.options method=trap
.tran 1p 13.5n 0 2p

.control
save v(early2) v(early3) v(early4) v(early5) v(ref2) v(ref3) v(ref4) v(ref5) i(vddt) v(earlyd)

* ALTERNATING RUN
run

* Cycles 2 to 9 are judged, FB first on even cycles. EARLY is read 0.95 of a cycle after each
* CK edge, and an edge is timed from the REF rise at the detector pin wherever EARLY changed.
set wrong = 0
set rise_worst = 0
set fall_worst = 0
set rise_best = 1
set fall_best = 1
foreach s 2 3 4 5
  let at = first_edge + 1.95*period
  meas tran last find v(early$s) at=$&at
  set last_flag = $&last
  foreach cycle 2 3 4 5 6 7 8 9
    let at = first_edge + ($cycle + 0.95)*period
    meas tran flag find v(early$s) at=$&at
    let expect = ($cycle - 2*floor($cycle/2)) eq 0
    let seen = flag gt half
    if seen ne expect
      let total = $wrong + 1
      set wrong = $&total
    end
    let changed = seen ne ($last_flag gt half)
    if changed
      let ref_from = first_edge + $cycle*period
      meas tran ref_time when v(ref$s)=$&half rise=1 td=$&ref_from
      meas tran early_time when v(early$s)=$&half cross=1 td=$&ref_time
      let taken = early_time - ref_time
      if seen
        if taken > $rise_worst
          set rise_worst = $&taken
        end
        if taken < $rise_best
          set rise_best = $&taken
        end
      else
        if taken > $fall_worst
          set fall_worst = $&taken
        end
        if taken < $fall_best
          set fall_best = $&taken
        end
      end
    end
    set last_flag = $&flag
  end
end

* An edge direction that was never timed fails both figures.
let det_wrong_decisions = $wrong
let det_rise_ps = $rise_worst*1e12
let det_fall_ps = $fall_worst*1e12
let det_rise_min_ps = $rise_best*1e12
let det_fall_min_ps = $fall_best*1e12
let det_rise_fall_ps = ($rise_worst - $fall_worst)*1e12
if ($rise_worst eq 0) | ($fall_worst eq 0)
  let det_rise_ps = 9999
  let det_fall_ps = 9999
end

* CURRENT AND DUMMY
let from_time = first_edge + 2*period
let to_time = first_edge + 10*period
meas tran det_supply avg i(vddt) from=$&from_time to=$&to_time
let det_idd_ua = -det_supply*1e6
meas tran early_dummy max v(earlyd) from=$&from_time to=$&to_time
let dummy_early_mv = early_dummy*1e3

print det_wrong_decisions det_rise_ps det_fall_ps det_rise_min_ps det_fall_min_ps det_rise_fall_ps
print det_idd_ua dummy_early_mv
quit
.endc

.end
