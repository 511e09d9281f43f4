lemur-strobe behavioural loop model

* RUN SETTINGS
.param tck       = 1.25n
.param preset_ps = 300
.param ncyc      = 40
.param t_ck0     = 200p  $ first CK rise crossing

.include params_tt.inc

* PRESET COUNT
* The count is picked so that, at fine code 16, the replica lands preset_ps
* after a CK rise, using the smallest multiple of tCK that keeps it positive.
.param t_fix16   = {t_buf + t_entry + t_sum + t_mux + t_f0 + 16*t_lsb + t_fb}
.param preset_k  = {max(ceil((t_fix16 - preset_ps*1p)/tck), 0)}
.param npreset   = {min(max(nint((preset_k*tck + preset_ps*1p - t_fix16)/t_u), 0), 31)}
.param t_rst     = {t_ck0 + 2*tck}
.param t_pulse   = 100p
.param t_stop    = {t_ck0 + ncyc*tck}

* GATE MODELS
* XSPICE gates and buffers have a 1 ps floor on their delays, so each
* lookup gate costs 1 ps and the buffers are shortened to keep every path
* at its parameter.
.model gate_mux    d_lut table_values="00011011" rise_delay=1p fall_delay=1p
.model gate_and    d_lut table_values="0001" rise_delay=1p fall_delay=1p
.model gate_andn   d_lut table_values="0100" rise_delay=1p fall_delay=1p
.model gate_or     d_lut table_values="0111" rise_delay=1p fall_delay=1p
.model gate_exit   d_lut table_values="01010111010101010000000000000000" rise_delay=1p fall_delay=1p
.model unit_hold   d_lut table_values="01010111010101010000000000000000" rise_delay={t_u} fall_delay={t_u}
.model unit_fwd    d_buffer rise_delay={t_u} fall_delay={t_u}
.model latch       d_dlatch data_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p
.model flop0       d_dff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
.model flop1       d_dff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=1
.model to_digital  adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model to_analog   dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

ahi hi  pullup
alo lo  pulldown
.model pullup   d_pullup
.model pulldown d_pulldown

* ADD UNIT
* One unit of LINE_R and LINE_F: forward stage, capture latch with load
* mux, the fall line's copy of the count, and both hold-mode stages.
.subckt addunit fin fout ain aout bin bout c cnext f fnext td holdl capen ientry ientryb init
+ params: idx=1
afwd  fin fout unit_fwd
amux  [holdl fout td] cd gate_mux
acap  cd capen cset creset c NULL latch
afall c ientry cset creset f NULL latch
arise [ain ientry c cnext holdl] aout unit_hold
aback [bin ientryb f fnext holdl] bout unit_hold

vpre  preset 0 {idx <= npreset ? 1 : 0}
apre  [preset] [preset_d] to_digital
aset  [init preset_d] cset gate_and
areset [init preset_d] creset gate_andn
.ends

* CLOCK AND RESET
vck   ck  0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckb  ckb 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})

* The digital copy of CK comes from an oscillator rather than a bridge,
* because a bridge switches on the first time step past a crossing and
* that adds up to 0.5 ps here and there. Its phase puts rises on CK rises.
vosc  osc_ctl 0 1
aosc  osc_ctl ckd clock_osc
.model clock_osc d_osc cntl_array=[0 2] freq_array=[{1/tck} {1/tck}] duty_cycle=0.5
+ init_phase={(0.5 - t_ck0/tck)*360} rise_delay=1f fall_delay=1f

* d_cosim hands the logic its inputs' values at time 0 without an edge, so
* rst_n starts high and falls at 20 ps to give the reset a real negedge.
vinit init_a 0 pwl(0 1 10p 1 11p 0)
vrst  rstn_a 0 pwl(0 1 20p 1 21p 0 {t_rst} 0 {t_rst+1p} 1)
astart [init_a rstn_a] [init rstn] to_digital

* RECEIVERS AND CLOCK BUFFERS
arxt  ckd  ref   rx_delay
arxb  ckd  refb  rx_invert
abuft ref  iclk  buf_delay
abufb refb iclkb buf_delay
.model rx_delay  d_buffer   rise_delay={t_rx} fall_delay={t_rx}
.model rx_invert d_inverter rise_delay={t_rx} fall_delay={t_rx}
.model buf_delay d_buffer   rise_delay={t_buf} fall_delay={t_buf}

* DIVIDER
afwd  hi iclk lo lo fwd NULL div_fwd
adiv4 hi fwd  lo lo q4  NULL div_stage
adiv8 hi q4   lo lo lclk NULL div_stage
.model div_fwd   d_tff clk_delay={t_fwd-1p} rise_delay=1p fall_delay=1p ic=0
.model div_stage d_tff clk_delay=1f rise_delay=1p fall_delay=1p ic=0

* ACQUISITION SEQUENCER
* Every state flop is clocked on the ICLK fall. SEL/HOLD rises at a fall with
* FWD high, WIN is the next FWD-high period, and HOLD falls with that FWD.
areq1  acqreq iclkb lo lo req1 NULL flop0
areq2  req1   iclkb lo lo req2 NULL flop0
apend  [req1 req2 pend fwd arm] pend_d seq_pend
aarm   [pend fwd arm done] arm_d seq_arm
aopen  [arm done open fwd] open_d seq_open
agate  [open fwd] gate_d gate_and
apendq pend_d iclkb lo lo pend NULL flop0
aarmq  arm_d  iclkb lo lo arm  NULL flop0
aopenq open_d iclkb lo lo open NULL flop0
agateq gate_d iclkb lo lo gated NULL flop0
adone  [gated fwd] done gate_andn
awin   [open fwd] win gate_and
ahold  [arm done] hold gate_andn
anhold hold nhold hold_invert
aholdl hold holdl hold_late
.model seq_pend    d_lut table_values="01001111010001000100111101001111" rise_delay=1p fall_delay=1p
.model seq_arm     d_lut table_values="0001111100010000" rise_delay=1p fall_delay=1p
.model seq_open    d_lut table_values="0100010000000100" rise_delay=1p fall_delay=1p
.model hold_invert d_inverter rise_delay=1p fall_delay=1p
* The line stages and load muxes see HOLD fall 5 ps late, after the capture
* latches have closed, to avoid a race between data and enable.
.model hold_late   d_buffer rise_delay=1p fall_delay=5p

* LAUNCH
* The flop samples WIN on the buffered FB rise and keeps its state until
* HOLD falls. Its clock delay is the centring dummy plus the 3 ps that the
* model adds between FWD and the capture latches closing.
alnd  [win launched] launch_d gate_or
alnch launch_d fbb lo nhold launched NULL launch_flop
.model launch_flop d_dff clk_delay={max(t_launch + 3p - 1p, 1f)} reset_delay=1f rise_delay=1p fall_delay=1p ic=0

* LINES AND CAPTURE
aentr iclk  ientry  entry_delay
aentf iclkb ientryb entry_delay
.model entry_delay d_buffer rise_delay={t_entry-2p} fall_delay={t_entry-2p}
aldq  count_ld ientryb lo lo load NULL flop0
acapen [hold load] capen gate_or

amux0 [holdl launched td0] cd0 gate_mux
acap0 cd0 capen init lo ct0 NULL latch

xu1  launched f1  a1  a0  b1  b0  ct1  ct2  cf1  cf2  td1  holdl capen ientry ientryb init addunit idx=1
xu2  f1  f2  a2  a1  b2  b1  ct2  ct3  cf2  cf3  td2  holdl capen ientry ientryb init addunit idx=2
xu3  f2  f3  a3  a2  b3  b2  ct3  ct4  cf3  cf4  td3  holdl capen ientry ientryb init addunit idx=3
xu4  f3  f4  a4  a3  b4  b3  ct4  ct5  cf4  cf5  td4  holdl capen ientry ientryb init addunit idx=4
xu5  f4  f5  a5  a4  b5  b4  ct5  ct6  cf5  cf6  td5  holdl capen ientry ientryb init addunit idx=5
xu6  f5  f6  a6  a5  b6  b5  ct6  ct7  cf6  cf7  td6  holdl capen ientry ientryb init addunit idx=6
xu7  f6  f7  a7  a6  b7  b6  ct7  ct8  cf7  cf8  td7  holdl capen ientry ientryb init addunit idx=7
xu8  f7  f8  a8  a7  b8  b7  ct8  ct9  cf8  cf9  td8  holdl capen ientry ientryb init addunit idx=8
xu9  f8  f9  a9  a8  b9  b8  ct9  ct10 cf9  cf10 td9  holdl capen ientry ientryb init addunit idx=9
xu10 f9  f10 a10 a9  b10 b9  ct10 ct11 cf10 cf11 td10 holdl capen ientry ientryb init addunit idx=10
xu11 f10 f11 a11 a10 b11 b10 ct11 ct12 cf11 cf12 td11 holdl capen ientry ientryb init addunit idx=11
xu12 f11 f12 a12 a11 b12 b11 ct12 ct13 cf12 cf13 td12 holdl capen ientry ientryb init addunit idx=12
xu13 f12 f13 a13 a12 b13 b12 ct13 ct14 cf13 cf14 td13 holdl capen ientry ientryb init addunit idx=13
xu14 f13 f14 a14 a13 b14 b13 ct14 ct15 cf14 cf15 td14 holdl capen ientry ientryb init addunit idx=14
xu15 f14 f15 a15 a14 b15 b14 ct15 ct16 cf15 cf16 td15 holdl capen ientry ientryb init addunit idx=15
xu16 f15 f16 a16 a15 b16 b15 ct16 ct17 cf16 cf17 td16 holdl capen ientry ientryb init addunit idx=16
xu17 f16 f17 a17 a16 b17 b16 ct17 ct18 cf17 cf18 td17 holdl capen ientry ientryb init addunit idx=17
xu18 f17 f18 a18 a17 b18 b17 ct18 ct19 cf18 cf19 td18 holdl capen ientry ientryb init addunit idx=18
xu19 f18 f19 a19 a18 b19 b18 ct19 ct20 cf19 cf20 td19 holdl capen ientry ientryb init addunit idx=19
xu20 f19 f20 a20 a19 b20 b19 ct20 ct21 cf20 cf21 td20 holdl capen ientry ientryb init addunit idx=20
xu21 f20 f21 a21 a20 b21 b20 ct21 ct22 cf21 cf22 td21 holdl capen ientry ientryb init addunit idx=21
xu22 f21 f22 a22 a21 b22 b21 ct22 ct23 cf22 cf23 td22 holdl capen ientry ientryb init addunit idx=22
xu23 f22 f23 a23 a22 b23 b22 ct23 ct24 cf23 cf24 td23 holdl capen ientry ientryb init addunit idx=23
xu24 f23 f24 a24 a23 b24 b23 ct24 ct25 cf24 cf25 td24 holdl capen ientry ientryb init addunit idx=24
xu25 f24 f25 a25 a24 b25 b24 ct25 ct26 cf25 cf26 td25 holdl capen ientry ientryb init addunit idx=25
xu26 f25 f26 a26 a25 b26 b25 ct26 ct27 cf26 cf27 td26 holdl capen ientry ientryb init addunit idx=26
xu27 f26 f27 a27 a26 b27 b26 ct27 ct28 cf27 cf28 td27 holdl capen ientry ientryb init addunit idx=27
xu28 f27 f28 a28 a27 b28 b27 ct28 ct29 cf28 cf29 td28 holdl capen ientry ientryb init addunit idx=28
xu29 f28 f29 a29 a28 b29 b28 ct29 ct30 cf29 cf30 td29 holdl capen ientry ientryb init addunit idx=29
xu30 f29 f30 a30 a29 b30 b29 ct30 ct31 cf30 cf31 td30 holdl capen ientry ientryb init addunit idx=30
xu31 f30 f31 a31 a30 b31 b30 ct31 ovf  cf31 cf32 td31 holdl capen ientry ientryb init addunit idx=31
xu32 f31 f32 lo  a31 lo  b31 ovf  lo   cf32 lo   lo   holdl capen ientry ientryb init addunit idx=32

* Count 0 enters at A0 itself, through one gate.
aexr  [a0 ientry  hi ct1 holdl] a0_r gate_exit
aexf  [b0 ientryb hi cf1 holdl] a0_f gate_exit

* SUM AND MUX
asetp  [a0_r a0_r_late] sum_set gate_pulse
arstp  [a0_f a0_f_late] sum_reset gate_pulse
asetd  a0_r a0_r_late pulse_delay
arstd  a0_f a0_f_late pulse_delay
asum   sum_set sum_reset hi lo hold sum NULL sum_latch
aside  [iclk hold gated] iclk_side gate_side
amuxo  [hold iclk_side sum] mux_d gate_mux
amuxd  mux_d fine_in mux_delay
* The set-reset latch takes 2 ps, so the ICLK side gets a 2 ps gate to match.
.model pulse_delay d_buffer rise_delay={t_pulse} fall_delay={t_pulse}
.model gate_pulse  d_lut table_values="0100" rise_delay={1p+t_sum} fall_delay={1p+t_sum}
.model sum_latch   d_srlatch sr_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
.model gate_side   d_lut table_values="00010000" rise_delay=2p fall_delay=2p
.model mux_delay   d_buffer rise_delay={t_mux-3p} fall_delay={t_mux-3p}

* FINE
* The code is staged on the ICLK fall, with LINE_R's load, and applied on
* the next output fall. Each bit gates its own delay branch, so a code
* change never finds a stale edge in an unused branch.
afst4 code4 iclkb lo lo code_s4 NULL flop1
afst3 code3 iclkb lo lo code_s3 NULL flop0
afst2 code2 iclkb lo lo code_s2 NULL flop0
afst1 code1 iclkb lo lo code_s1 NULL flop0
afst0 code0 iclkb lo lo code_s0 NULL flop0
afinv fine_out fine_fall hold_invert
afap4 code_s4 fine_fall lo lo code_a4 NULL flop1
afap3 code_s3 fine_fall lo lo code_a3 NULL flop0
afap2 code_s2 fine_fall lo lo code_a2 NULL flop0
afap1 code_s1 fine_fall lo lo code_a1 NULL flop0
afap0 code_s0 fine_fall lo lo code_a0 NULL flop0

afb   fine_in fine_x0 fine_base
afg0  [code_a0 fine_x0] fine_g0 gate_and
afd0  fine_g0 fine_d0 fine_bit0
afm0  [code_a0 fine_x0 fine_d0] fine_x1 gate_fine
afg1  [code_a1 fine_x1] fine_g1 gate_and
afd1  fine_g1 fine_d1 fine_bit1
afm1  [code_a1 fine_x1 fine_d1] fine_x2 gate_fine
afg2  [code_a2 fine_x2] fine_g2 gate_and
afd2  fine_g2 fine_d2 fine_bit2
afm2  [code_a2 fine_x2 fine_d2] fine_x3 gate_fine
afg3  [code_a3 fine_x3] fine_g3 gate_and
afd3  fine_g3 fine_d3 fine_bit3
afm3  [code_a3 fine_x3 fine_d3] fine_x4 gate_fine
afg4  [code_a4 fine_x4] fine_g4 gate_and
afd4  fine_g4 fine_d4 fine_bit4
afm4  [code_a4 fine_x4 fine_d4] fine_out gate_fine
.model fine_base d_buffer rise_delay={t_f0-5p} fall_delay={t_f0-5p}
.model fine_bit0 d_buffer rise_delay={t_lsb-1p} fall_delay={t_lsb-1p}
.model fine_bit1 d_buffer rise_delay={2*t_lsb-1p} fall_delay={2*t_lsb-1p}
.model fine_bit2 d_buffer rise_delay={4*t_lsb-1p} fall_delay={4*t_lsb-1p}
.model fine_bit3 d_buffer rise_delay={8*t_lsb-1p} fall_delay={8*t_lsb-1p}
.model fine_bit4 d_buffer rise_delay={16*t_lsb-1p} fall_delay={16*t_lsb-1p}
.model gate_fine d_lut table_values="00101111" rise_delay=1p fall_delay=1p

* OUTPUT, REPLICA AND DETECTOR
aout  fine_out dllclkt out_delay
arep  fine_out replica rep_delay
arxr  replica  fb      rx_delay
abufr fb       fbb     buf_delay
adref ref ref_det det_ref
adfb  fb  fb_det  det_fb
adet  fb_det ref_det lo lo early NULL flop0
.model out_delay d_buffer rise_delay={t_out} fall_delay={t_out}
.model rep_delay d_buffer rise_delay={t_fb-t_rx} fall_delay={t_fb-t_rx}
.model det_ref   d_buffer rise_delay={1p + max(-t_ap, 0)} fall_delay={1p + max(-t_ap, 0)}
.model det_fb    d_buffer rise_delay={1p + max(t_ap, 0)} fall_delay={1p + max(t_ap, 0)}

* CONTROL LOGIC
actrl [lclk rstn early ovf
+      ct31 ct30 ct29 ct28 ct27 ct26 ct25 ct24 ct23 ct22 ct21 ct20 ct19 ct18 ct17 ct16
+      ct15 ct14 ct13 ct12 ct11 ct10 ct9 ct8 ct7 ct6 ct5 ct4 ct3 ct2 ct1 ct0]
+     [acqreq code4 code3 code2 code1 code0 count_ld
+      td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16
+      td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0
+      pd lock cal_fail state2 state1 state0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["dll_ctrl.vvp"] delay=10p

* PROBES
* The bridges ramp over 10 ps, so the replica and DLLCLKT probes are tapped
* 5 ps early to put each analog crossing on its digital event.
aprbr  fine_out rep_probe probe_rep
aprbo  fine_out out_probe probe_out
aprobe [rep_probe out_probe hold lock] [rep_v dllclkt_v hold_v lock_v] to_analog
.model probe_rep d_buffer rise_delay={t_fb-t_rx-5p} fall_delay={t_fb-t_rx-5p}
.model probe_out d_buffer rise_delay={t_out-5p} fall_delay={t_out-5p}

.csparam run_tck={tck} run_ck0={t_ck0} run_ncyc={ncyc} run_preset={npreset}
.tran 5p {t_stop}

.control
set num_threads=1
run

* waveforms
set wr_singlescale
set wr_vecnames
wrdata model_loop.dat v(ck) v(ckb) v(rep_v) v(dllclkt_v) v(hold_v) v(lock_v)

* per-cycle replica error and CK-to-DLLCLKT delay
let tv = time
let npts = length(tv)
let t0 = run_ck0
let period = run_tck
let slots = run_ncyc + 8
let rv = v(rep_v)
let dv = v(dllclkt_v)
let err = vector(slots) * 0
let cyc = vector(slots) * 0
let out_delay = vector(slots) * 0 - 1
let nrise = 0
let last_out = 0
let i = 1
while i < npts
  if rv[i-1] lt 0.5
    if rv[i] ge 0.5
      let tx = tv[i-1] + (0.5 - rv[i-1]) * (tv[i] - tv[i-1]) / (rv[i] - rv[i-1])
      let m = floor((tx - t0) / period + 0.5)
      if nrise lt slots
        let cyc[nrise] = m
        let err[nrise] = tx - t0 - m * period
        let nrise = nrise + 1
      end
    end
  end
  if dv[i-1] lt 0.5
    if dv[i] ge 0.5
      let tx = tv[i-1] + (0.5 - dv[i-1]) * (tv[i] - tv[i-1]) / (dv[i] - dv[i-1])
      let m = floor((tx - t0) / period + 0.5)
      let last_out = tx - t0 - m * period
      if m ge 0
        if m lt slots
          let out_delay[m] = last_out
        end
      end
    end
  end
  let i = i + 1
end

echo "cycle  error_ps  dllclkt_ps"
let k = 0
while k lt nrise
  let c = cyc[k]
  let e = err[k] * 1e12
  let d = -1
  if c ge 0
    let d = out_delay[c]
  end
  if d gt -0.5
    let d = d * 1e12
    echo "$&c  $&e  $&d"
  else
    echo "$&c  $&e  -"
  end
  let k = k + 1
end

* lock: first cycle from which every later error stays within 25 ps
let lock_cycle = 999
let initial_error_ps = 0
let final_error_ps = 0
let dllclkt_ps = 0
if nrise gt 0
  let held = 1
  let k = nrise - 1
  while k ge 0
    if abs(err[k]) gt 25e-12
      let held = 0
    end
    if held
      let lock_cycle = cyc[k]
    end
    let k = k - 1
  end
  if cyc[nrise-1] lt run_ncyc - 2
    let lock_cycle = 999
  end
  let initial_error_ps = err[0] * 1e12
  let final_error_ps = err[nrise-1] * 1e12
  let dllclkt_ps = last_out * 1e12
end

let code = code4[length(code4)-1]*16 + code3[length(code3)-1]*8 + code2[length(code2)-1]*4 + code1[length(code1)-1]*2 + code0[length(code0)-1]
let count = 0
let b = 1
while b le 31
  let bit = ct$&b
  let count = count + bit[length(bit)-1]
  let b = b + 1
end
let st = state2[length(state2)-1]*4 + state1[length(state1)-1]*2 + state0[length(state0)-1]

let preset_count = run_preset
echo "model_preset_count = $&preset_count"
echo "model_initial_error_ps = $&initial_error_ps"
echo "model_lock_cycle = $&lock_cycle"
echo "model_final_error_ps = $&final_error_ps"
echo "model_ck_to_dllclkt_ps = $&dllclkt_ps"
echo "model_fine_code = $&code"
echo "model_count = $&count"
echo "model_state = $&st"
quit
.endc

.end
