Detector: aperture offset after an FB-first and after a REF-first decision, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/det_channels.inc"
.param skew_after_fb=0 skew_after_ref=0 setup_delay=0 hold_delay=0

* SUPPLY
vdd VDD 0 {vdd}

* APERTURE SEARCH
* The offset is searched on odd cycles, each after a clear decision the other way, so
* that any hysteresis shows as two different flip points.
rckpa ckgen ckpa 40
rckna ckbgen ckna 40
xrefa ckpa ckna refa iclka VDD 0 ref_channel
xfbsa fbpa fbna alt_clock first=-20p second={skew_after_fb}
xfba fbpa fbna fba VDD 0 fb_channel
xdeta refa fba iclka earlya VDD 0 det
xloada earlya VDD 0 logic_load

rckpb ckgen ckpb 40
rcknb ckbgen cknb 40
xrefb ckpb cknb refb iclkb VDD 0 ref_channel
xfbsb fbpb fbnb alt_clock first=20p second={skew_after_ref}
xfbb fbpb fbnb fbb VDD 0 fb_channel
xdetb refb fbb iclkb earlyb VDD 0 det
xloadb earlyb VDD 0 logic_load

* RETIMING FLOP NEED
* Copies of the retiming stage on ICLK of channel a, each behind a copy of the latch buffer. The
* data move at CK edges 2 and 3 plus setup_delay or hold_delay, which the runs search together
* with the offset. The reference copy has about 700 ps of setup and of hold.
.subckt flop_probe SRC CK Q VDD VSS
xp srcn SRC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn srcn SRC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xret srcn CK Q VDD VSS det_retime
xload Q VDD VSS logic_load
.ends flop_probe

.param probe_two={tstart+2*tck} probe_three={tstart+3*tck} data_edge=60p
vsrcr srcr 0 pwl(0 0 {probe_two-700p} 0 {probe_two-700p+data_edge} {vdd} {probe_three-700p} {vdd}
+ {probe_three-700p+data_edge} 0)
vsrcs srcs 0 pwl(0 0 {probe_two+setup_delay} 0 {probe_two+setup_delay+data_edge} {vdd} {probe_three+setup_delay} {vdd}
+ {probe_three+setup_delay+data_edge} 0)
vsrch srch 0 pwl(0 0 {probe_two-700p} 0 {probe_two-700p+data_edge} {vdd} {probe_two+hold_delay} {vdd}
+ {probe_two+hold_delay+data_edge} 0 {probe_three+hold_delay} 0 {probe_three+hold_delay+data_edge} {vdd})
xprober srcr iclka qr VDD 0 flop_probe
xprobes srcs iclka qs VDD 0 flop_probe
xprobeh srch iclka qh VDD 0 flop_probe

.csparam half={vdd/2}
.csparam period={tck}
.csparam first_edge={tstart}
.options method=trap
* A 4 ps step limit moved the flip point by 0.011 ps against 2 ps at ff_cold, and took 59 % less CPU.
.tran 1p 5.6n 0 4p

.control
save v(xdeta.q) v(xdetb.q) v(refa) v(fba) v(refb) v(fbb) v(iclka) v(iclkb) v(xdeta.qn) v(xdetb.qn)
save v(earlya) v(earlyb) v(qr) v(qs) v(qh) v(xprobes.xret.data) v(xprobeh.xret.data)
save v(xdeta.xret.data) v(xdetb.xret.data)

* APERTURE SEARCH
* Nine halvings of the -16 to +16 ps interval. The latch ahead of the retiming flop is read late
* in the fourth cycle, so a run ends before the flop takes that decision. State is kept in shell
* variables because every run is destroyed after it is read.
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

* FLOP NEED SEARCH
* Nine halvings of -640 to +384 ps against CK for each probe. A trial passes when both edges are
* taken and each leaves within 10 % of the reference copy's clock-to-output time. The need is the
* larger data-to-clock time of the two edges at the last trial that passed.
set low_setup = -640e-12
set high_setup = 384e-12
set low_hold = -640e-12
set high_hold = 384e-12
set setup_need = 9999e-12
set hold_need = 9999e-12
let edge_two = first_edge + 2*period
let edge_three = first_edge + 3*period
let read_two = first_edge + 2.75*period
let read_three = first_edge + 3.75*period

repeat 9
  let next_fb = ($low_fb + $high_fb)/2
  let next_ref = ($low_ref + $high_ref)/2
  let next_setup = ($low_setup + $high_setup)/2
  let next_hold = ($low_hold + $high_hold)/2
  set try_fb = $&next_fb
  set try_ref = $&next_ref
  set try_setup = $&next_setup
  set try_hold = $&next_hold
  alterparam skew_after_fb = $try_fb
  alterparam skew_after_ref = $try_ref
  alterparam setup_delay = $try_setup
  alterparam hold_delay = $try_hold
  reset
  tran 1p 5.6n 0 4p
  meas tran flag_fb find v(xdeta.q) at=$read_at
  meas tran flag_ref find v(xdetb.q) at=$read_at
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

  * clock and reference
  meas tran clock_two when v(iclka)=$&half rise=1 td=$&edge_two
  meas tran clock_three when v(iclka)=$&half rise=1 td=$&edge_three
  meas tran ref_rise when v(qr)=$&half rise=1 td=$&clock_two
  meas tran ref_fall when v(qr)=$&half fall=1 td=$&clock_three
  let limit_rise = 1.1*(ref_rise - clock_two)
  let limit_fall = 1.1*(ref_fall - clock_three)

  * setup probe
  let data_from = edge_two + $try_setup - 50e-12
  meas tran setup_data_two when v(xprobes.xret.data)=$&half rise=1 td=$&data_from
  let data_from = edge_three + $try_setup - 50e-12
  meas tran setup_data_three when v(xprobes.xret.data)=$&half fall=1 td=$&data_from
  meas tran setup_high find v(qs) at=$&read_two
  meas tran setup_low find v(qs) at=$&read_three
  let setup_pass = 0
  if (setup_high > half) & (setup_low < half)
    meas tran setup_rise when v(qs)=$&half rise=1 td=$&clock_two
    meas tran setup_fall when v(qs)=$&half fall=1 td=$&clock_three
    if ((setup_rise - clock_two) <= limit_rise) & ((setup_fall - clock_three) <= limit_fall)
      let setup_pass = 1
    end
  end
  if setup_pass
    set low_setup = $try_setup
    let need = clock_two - setup_data_two
    if (clock_three - setup_data_three) > need
      let need = clock_three - setup_data_three
    end
    set setup_need = $&need
  else
    set high_setup = $try_setup
  end

  * hold probe
  let data_from = edge_two + $try_hold - 50e-12
  meas tran hold_data_two when v(xprobeh.xret.data)=$&half fall=1 td=$&data_from
  let data_from = edge_three + $try_hold - 50e-12
  meas tran hold_data_three when v(xprobeh.xret.data)=$&half rise=1 td=$&data_from
  meas tran hold_high find v(qh) at=$&read_two
  meas tran hold_low find v(qh) at=$&read_three
  let hold_pass = 0
  if (hold_high > half) & (hold_low < half)
    meas tran hold_rise when v(qh)=$&half rise=1 td=$&clock_two
    meas tran hold_fall when v(qh)=$&half fall=1 td=$&clock_three
    if ((hold_rise - clock_two) <= limit_rise) & ((hold_fall - clock_three) <= limit_fall)
      let hold_pass = 1
    end
  end
  if hold_pass
    set high_hold = $try_hold
    let need = hold_data_two - clock_two
    if (hold_data_three - clock_three) > need
      let need = hold_data_three - clock_three
    end
    set hold_need = $&need
  else
    set low_hold = $try_hold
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
let flop_setup_need_ps = $setup_need*1e12
let flop_hold_need_ps = $hold_need*1e12

* DECISION AT 0.1 PS
* One more run puts each detector 0.1 ps past its own flip point, a REF-first decision on a and
* an FB-first one on b, and runs on until the retiming flop has taken them. The decision time is
* the REF rise at the pin to the latch buffer's output, and the setup time runs from the flop's
* data input, behind its delay stage, to the next ICLK rise.
let near_fb = ($low_fb + $high_fb)/2 + 0.1e-12
let near_ref = ($low_ref + $high_ref)/2 - 0.1e-12
set try_fb = $&near_fb
set try_ref = $&near_ref
alterparam skew_after_fb = $try_fb
alterparam skew_after_ref = $try_ref
reset
tran 1p 6.6n 0 4p
let edge_three = first_edge + 3*period
let edge_four = first_edge + 4*period
let read_latch = first_edge + 3.9*period
let read_pin = first_edge + 4.75*period
meas tran latch_a find v(xdeta.q) at=$&read_latch
meas tran latch_b find v(xdetb.q) at=$&read_latch
meas tran pin_a find v(earlya) at=$&read_pin
meas tran pin_b find v(earlyb) at=$&read_pin
meas tran near_pin_a trig v(refa) val=$&half rise=4 targ v(fba) val=$&half rise=4
meas tran near_pin_b trig v(refb) val=$&half rise=4 targ v(fbb) val=$&half rise=4
let det_near_skew_a_ps = near_pin_a*1e12
let det_near_skew_b_ps = near_pin_b*1e12
let det_decide_near_ps = 9999
let setup_time_near_ps = -9999
if (latch_a < half) & (latch_b > half) & (pin_a < half) & (pin_b > half)
  meas tran ref_a when v(refa)=$&half rise=1 td=$&edge_three
  meas tran ref_b when v(refb)=$&half rise=1 td=$&edge_three
  meas tran latch_time_a when v(xdeta.qn)=$&half rise=1 td=$&ref_a
  meas tran latch_time_b when v(xdetb.qn)=$&half fall=1 td=$&ref_b
  meas tran data_a when v(xdeta.xret.data)=$&half fall=1 td=$&latch_time_a
  meas tran data_b when v(xdetb.xret.data)=$&half rise=1 td=$&latch_time_b
  meas tran clock_a when v(iclka)=$&half rise=1 td=$&edge_four
  meas tran clock_b when v(iclkb)=$&half rise=1 td=$&edge_four
  let det_decide_near_ps = (latch_time_a - ref_a)*1e12
  if (latch_time_b - ref_b)*1e12 > det_decide_near_ps
    let det_decide_near_ps = (latch_time_b - ref_b)*1e12
  end
  let setup_time_near_ps = (clock_a - data_a)*1e12
  if (clock_b - data_b)*1e12 < setup_time_near_ps
    let setup_time_near_ps = (clock_b - data_b)*1e12
  end
end

print det_offset_ps det_offset_after_fb_ps det_offset_after_ref_ps det_hysteresis_ps
print flop_setup_need_ps flop_hold_need_ps
print det_near_skew_a_ps det_near_skew_b_ps det_decide_near_ps setup_time_near_ps
quit
.endc

.end
