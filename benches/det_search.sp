Detector: aperture offset after an FB-first and after a REF-first decision, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/det_channels.inc"
.param skew_after_fb=0 skew_after_ref=0

* SUPPLY
vdd VDD 0 {vdd}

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

.csparam half={vdd/2}
.csparam period={tck}
.csparam first_edge={tstart}
.options method=trap
* The 2 ps step limit holds the flip point of the search to a fraction of a ps.
.tran 1p 5.6n 0 2p

.control
save v(earlya) v(earlyb) v(refa) v(fba) v(refb) v(fbb)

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

print det_offset_ps det_offset_after_fb_ps det_offset_after_ref_ps det_hysteresis_ps
quit
.endc

.end
