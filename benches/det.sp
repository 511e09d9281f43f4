det bench: aperture offset, decisions and EARLY timing of the detector at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/rx.sp
.include ../cells/clkbuf.sp
.include ../cells/det.sp

.param tck=1.25n edge=100p cm=0.75 swing=0.25 tstart=0.5n
.param skew_after_fb=0 skew_after_ref=0

* ALTERNATING CLOCK
* Two half-rate pulse trains in series make one differential clock whose even cycles are
* moved by first and odd cycles by second against CK. Both trains have real edges and the
* pair leaves through 40 ohm, as CK does.
.subckt alt_clock OUTP OUTN first=0 second=0
vpeven peven 0 pulse(0 {2*swing} {tstart+first} {edge} {edge} {tck/2-edge} {2*tck})
vpodd psum peven pulse(0 {2*swing} {tstart+tck+second} {edge} {edge} {tck/2-edge} {2*tck})
vpbase pgen psum dc {cm-swing}
rp pgen OUTP 40
vneven neven 0 pulse(0 {-2*swing} {tstart+first} {edge} {edge} {tck/2-edge} {2*tck})
vnodd nsum neven pulse(0 {-2*swing} {tstart+tck+second} {edge} {edge} {tck/2-edge} {2*tck})
vnbase ngen nsum dc {cm+swing}
rn ngen OUTN 40
.ends alt_clock

* RECEIVER CHANNELS
* Every detector pin has its own receiver, loaded as in the loop by the pin and one clkbuf.
* The clkbuf after RX_T drives ICLK (about 120 fF), the one after RX_R the launch flop
* (about 20 fF).
.subckt ref_channel INP INN OUT VDD VSS
xrx INP INN OUT VSS VDD VSS rx
xbuf OUT iclk VDD VSS clkbuf
xciclk iclk VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends ref_channel

.subckt fb_channel INP INN OUT VDD VSS
xrx INP INN OUT VSS VDD VSS rx
xbuf OUT fbb VDD VSS clkbuf wp=5.33 wn=2
xcfbb fbb VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends fb_channel

* LOGIC INPUT
* EARLY goes to one flop input of the logic over about 100 um of wire, 15 fF in all.
.subckt logic_load IN VDD VSS
xp out IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.9 ps=1.9
xn out IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcwire IN VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends logic_load

* SUPPLIES
* The detector at 5 ps has its own supply so that its current can be measured alone.
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}

* CK
vck ckgen 0 pulse({cm-swing} {cm+swing} {tstart} {edge} {edge} {tck/2-edge} {tck})
vckb ckbgen 0 pulse({cm+swing} {cm-swing} {tstart} {edge} {edge} {tck/2-edge} {tck})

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

* APERTURE SEARCH
* The offset is searched on odd cycles, each after a clear decision the other way, so
* that any hysteresis shows as two different flip points.
rckpa ckgen ckpa 40
rckna ckbgen ckna 40
xrefa ckpa ckna refa VDD 0 ref_channel
xfbsa fbpa fbna alt_clock first=-20p second={skew_after_fb}
xfba fbpa fbna fba VDD 0 fb_channel
xdeta refa fba earlya VDD 0 det
xloada earlya VDD 0 logic_load

rckpb ckgen ckpb 40
rcknb ckbgen cknb 40
xrefb ckpb cknb refb VDD 0 ref_channel
xfbsb fbpb fbnb alt_clock first=20p second={skew_after_ref}
xfbb fbpb fbnb fbb VDD 0 fb_channel
xdetb refb fbb earlyb VDD 0 det
xloadb earlyb VDD 0 logic_load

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
* The 2 ps step limit holds the flip point of the search to a fraction of a ps.
.tran 1p 13.5n 0 2p

.control
save v(earlya) v(earlyb) v(refa) v(fba) v(refb) v(fbb) i(vddt) v(earlyd)

* APERTURE SEARCH
* Nine halvings of the -16 to +16 ps interval. EARLY is read late in the fourth cycle. State
* is kept in shell variables because every run is destroyed after it is read.
set low_fb = -16e-12
set high_fb = 16e-12
set low_ref = -16e-12
set high_ref = 16e-12
set pin_low_fb = 999e-12
set pin_high_fb = 999e-12
set pin_low_ref = 999e-12
set pin_high_ref = 999e-12
let read_time = first_edge + 3.9*period
set read_at = $&read_time
repeat 9
  let next_fb = ($low_fb + $high_fb)/2
  let next_ref = ($low_ref + $high_ref)/2
  set try_fb = $&next_fb
  set try_ref = $&next_ref
  alterparam skew_after_fb = $try_fb
  alterparam skew_after_ref = $try_ref
  reset
  tran 1p 5.6n 0 2p
  meas tran flag_fb find v(earlya) at=$read_at
  meas tran flag_ref find v(earlyb) at=$read_at
  meas tran pin_fb trig v(refa) val=$&half rise=4 targ v(fba) val=$&half rise=4
  meas tran pin_ref trig v(refb) val=$&half rise=4 targ v(fbb) val=$&half rise=4
  if flag_fb > half
    set low_fb = $try_fb
    set pin_low_fb = $&pin_fb
  else
    set high_fb = $try_fb
    set pin_high_fb = $&pin_fb
  end
  if flag_ref > half
    set low_ref = $try_ref
    set pin_low_ref = $&pin_ref
  else
    set high_ref = $try_ref
    set pin_high_ref = $&pin_ref
  end
  destroy all
end

* A side that never flipped keeps its 999 ps start value and fails the offset.
let offset_after_fb = ($pin_low_fb + $pin_high_fb)/2
let offset_after_ref = ($pin_low_ref + $pin_high_ref)/2
let det_offset_ps = offset_after_fb*1e12
if abs(offset_after_ref) > abs(offset_after_fb)
  let det_offset_ps = offset_after_ref*1e12
end
let det_offset_after_fb_ps = offset_after_fb*1e12
let det_offset_after_ref_ps = offset_after_ref*1e12
let det_hysteresis_ps = (offset_after_ref - offset_after_fb)*1e12

* ALTERNATING RUN
alterparam skew_after_fb = 0
alterparam skew_after_ref = 0
reset
tran 1p 13.5n 0 2p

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

print det_offset_ps det_offset_after_fb_ps det_offset_after_ref_ps det_hysteresis_ps
print det_wrong_decisions det_rise_ps det_fall_ps det_rise_min_ps det_fall_min_ps det_rise_fall_ps
print det_idd_ua dummy_early_mv
quit
.endc

.end
