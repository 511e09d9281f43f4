lemur-strobe behavioural loop model

.include params.inc
.include run.inc

* The window and the freeze take their ICLK rises late by window_delay and
* the launch takes FBB late by launch_delay, whose difference is t_launch.
.param window_delay = {max(1p, 1p - launch_offset)}
.param launch_delay = {launch_offset + window_delay}

* GATE MODELS
* XSPICE refuses delays below 1 ps, so every gate costs 1 ps and the delay
* elements beside it are shortened to keep each path at its parameter.
.model gate_mux    d_lut table_values="00011011" rise_delay=1p fall_delay=1p
.model gate_and    d_lut table_values="0001" rise_delay=1p fall_delay=1p
.model gate_andn   d_lut table_values="0100" rise_delay=1p fall_delay=1p
.model gate_or     d_lut table_values="0111" rise_delay=1p fall_delay=1p
.model gate_nor    d_lut table_values="1000" rise_delay=1p fall_delay=1p
.model gate_exit   d_lut table_values="01010111010101010000000000000000" rise_delay=1p fall_delay=1p
.model gate_inv    d_inverter rise_delay=1p fall_delay=1p
.model unit_hold   d_lut table_values="01010111010101010000000000000000" rise_delay={t_u_bwd} fall_delay={t_u_bwd}
.model unit_fwd    d_buffer rise_delay={t_u_fwd} fall_delay={t_u_fwd}
.model latch       d_dlatch data_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p
.model flop0       d_dff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
.model flop1       d_dff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=1
.model to_digital  adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

ahi hi pullup
alo lo pulldown
.model pullup   d_pullup
.model pulldown d_pulldown

* ADD UNIT
* One unit of LINE_R and LINE_F: forward stage, capture latch with its load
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

* CLOCK
* The digital CK is an oscillator rather than a bridge, because a bridge
* switches on the first time step past a crossing. Rises fall on t_ck0 + n*tck.
vosc  osc_ctl 0 1
aosc  osc_ctl ckd clock_osc
.model clock_osc d_osc cntl_array=[0 2] freq_array=[{1/tck} {1/tck}] duty_cycle=0.5
+ init_phase={(0.5 - t_ck0/tck)*360} rise_delay=1f fall_delay=1f

* RESETS
* d_cosim hands the logic its inputs at time 0 without an edge, so both
* resets start high and fall at 20 ps.
vinit  init_a 0 pwl(0 1 10p 1 11p 0)
vrstl  rstl_a 0 pwl(0 1 20p 1 21p 0 {t_rst_logic} 0 {t_rst_logic+1p} 1)
vrstd  rstd_a 0 pwl(0 1 20p 1 21p 0 {t_rst_div} 0 {t_rst_div+1p} 1)
astart [init_a rstl_a rstd_a] [init rstn rstd] to_digital
arstdn rstd rstd_n gate_inv

* RECEIVERS AND CLOCK BUFFERS
arxt  ckd  ref   rx_delay
arxb  ckd  refb  rx_invert
abuft ref  iclk  buf_delay
abufb refb iclkb buf_delay
.model rx_delay  d_buffer   rise_delay={t_rx} fall_delay={t_rx}
.model rx_invert d_inverter rise_delay={t_rx} fall_delay={t_rx}
.model buf_delay d_buffer   rise_delay={t_buf} fall_delay={t_buf}

* DIVIDER
* Every flop leaves reset on the first ICLK rise after release, as behind the
* cell's synchronizer. FWD toggles from the second rise and BWD copies the old
* FWD. LCLK is high in reset and first rises on the ninth ICLK rise, then on
* every eighth, each time with a FWD fall.
async  hi   iclk lo  rstd_n run  NULL flop0
arun   run  rst  gate_inv
afwd   hi   iclk lo  rst    fwd  NULL div_zero
abwd   fwd  iclk rst lo     bwd  NULL flop1
acnt1  hi   bwd  rst lo     cnt1 NULL div_one
acnt2  hi   cnt1 lo  rst    cnt2 lclk_early div_zero
alclk  lclk_early lclk lclk_delay
.model div_one  d_tff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=1
.model div_zero d_tff clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
* LCLK comes four clock-buffer delays after ICLK, which puts the logic's code
* change where the transistor loops have it (300 to 510 ps after ICLK).
.model lclk_delay d_buffer rise_delay={4*t_buf} fall_delay={4*t_buf}

* ACQUISITION SEQUENCER
* A token runs through five flops on the ICLK falls, one cycle each. q1 takes
* a request at a fall with FWD high unless SEL is up or the request has been
* served. SUMHOLD runs from q1 to q5 and SEL from q2 to q5, so SUM is held
* 2.5 cycles and the MUX 1.5 cycles before the window's ICLK rise.
aq1d   [fwd acqreq sel served] q1_d seq_start
aq1    q1_d iclkb lo rst q1 NULL flop0
aq2    q1   iclkb lo rst q2 NULL flop0
aq3    q2   iclkb lo rst q3 NULL flop0
aq4    q3   iclkb lo rst q4 NULL flop0
aq5    q4   iclkb lo rst q5 NULL flop0
asrvd  [sel served acqreq] served_d seq_served
asrv   served_d iclkb lo rst served NULL flop0
ahold  q1 q5 hi lo rst sumhold NULL seq_latch
asel   q2 q5 hi lo rst sel     NULL seq_latch
ansh   sumhold nsumhold gate_inv
.model seq_start  d_lut table_values="0001000000000000" rise_delay=1p fall_delay=1p
.model seq_served d_lut table_values="00000111" rise_delay=1p fall_delay=1p
.model seq_latch  d_srlatch sr_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0

* WINDOW AND FREEZE
* WIN runs from the ICLK rise that q3 arms to the one that CLOSE (q4) arms,
* and the freeze twin ends the forward run on that closing rise.
awind  [q3 sel] win_d gate_and
awin   win_d iclk lo rst win NULL flop0
afrz   q4 iclk lo nsumhold frozen NULL flop0
awinl  win win_late window_late
afrzl  frozen frozen_late window_late
aacq   [sumhold frozen_late] line_acq gate_andn
.model window_late d_buffer rise_delay={window_delay} fall_delay={window_delay}

* The lines go back to hold mode on the ICLK fall after the freeze, by which
* time the cell's capture has loaded the count, so the ICLK pulse that is
* high at the freeze never enters the rise line.
aacqf  line_acq ientryb lo lo acq_fall NULL flop0
aholdl [line_acq acq_fall] holdl gate_or

* LAUNCH
alnd   [win_late launched] launch_d gate_or
afbl   fbb fbl launch_late
alnch  launch_d fbl lo nsumhold launched NULL flop0
.model launch_late d_buffer rise_delay={launch_delay} fall_delay={launch_delay}

* LINES AND CAPTURE
aentr iclk  ientry  entry_delay
aentf iclkb ientryb entry_delay
.model entry_delay d_buffer rise_delay={t_entry-1p} fall_delay={t_entry-1p}
aldq  count_ld ientryb lo lo load NULL flop0
acapen [line_acq load] capen gate_or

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
* Both drive Q side by side in the cell, so t_sum runs from A0 to Q and
* t_mux from ICLK to Q. SEL gates ICLK ahead of the MUX delay, as the NAND
* input does in the cell, because SEL moves while the delayed ICLK is high.
* SUM is held reset from the ICLK fall that takes q1, where the cell's
* SUMHOLD rises a few gates later. A hold-path edge that reaches Q after that
* fall leaves only a short pulse, which dies in FINE and the output tree in
* the transistor loop (ff_cold at count 7), so the model drops it.
asetp  [a0_r a0_r_late] sum_set gate_pulse
arstp  [a0_f a0_f_late] sum_reset gate_pulse
asetd  a0_r a0_r_late pulse_delay
arstd  a0_f a0_f_late pulse_delay
asum   sum_set sum_reset hi lo sumhold sum NULL sum_latch
amuxa  [sel iclk] iclk_sel gate_and
amuxi  iclk_sel iclk_mux mux_delay
amuxo  [iclk_mux sum] q gate_or
.model pulse_delay d_buffer rise_delay=100p fall_delay=100p
.model gate_pulse  d_lut table_values="0100" rise_delay={t_sum-2p} fall_delay={t_sum-2p}
.model sum_latch   d_srlatch sr_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
.model mux_delay   d_buffer rise_delay={t_mux-2p} fall_delay={t_mux-2p}

* DRIFT BANK
* A binary bank like FINE that adds its code times t_drift_step to the loop for
* the drift cases, and nothing at code 0. Its code moves at CK rises, is
* staged on the ICLK fall and applied on the bank's own output fall.
.subckt bank in out b0 b1 b2 b3 b4 b5 iclkb params: step=3p
aout  out fall gate_inv
ast0 b0 iclkb lo lo s0 NULL flop0
ast1 b1 iclkb lo lo s1 NULL flop0
ast2 b2 iclkb lo lo s2 NULL flop0
ast3 b3 iclkb lo lo s3 NULL flop0
ast4 b4 iclkb lo lo s4 NULL flop0
ast5 b5 iclkb lo lo s5 NULL flop0
aap0 s0 fall lo lo c0 NULL flop0
aap1 s1 fall lo lo c1 NULL flop0
aap2 s2 fall lo lo c2 NULL flop0
aap3 s3 fall lo lo c3 NULL flop0
aap4 s4 fall lo lo c4 NULL flop0
aap5 s5 fall lo lo c5 NULL flop0
ag0 [c0 in] g0 gate_and
ad0 g0 d0 bit0
am0 [c0 in d0] x1 gate_bank
ag1 [c1 x1] g1 gate_and
ad1 g1 d1 bit1
am1 [c1 x1 d1] x2 gate_bank
ag2 [c2 x2] g2 gate_and
ad2 g2 d2 bit2
am2 [c2 x2 d2] x3 gate_bank
ag3 [c3 x3] g3 gate_and
ad3 g3 d3 bit3
am3 [c3 x3 d3] x4 gate_bank
ag4 [c4 x4] g4 gate_and
ad4 g4 d4 bit4
am4 [c4 x4 d4] x5 gate_bank
ag5 [c5 x5] g5 gate_and
ad5 g5 d5 bit5
am5 [c5 x5 d5] out gate_bank
alo lo pulldown
.model bit0 d_buffer rise_delay={step-1p} fall_delay={step-1p}
.model bit1 d_buffer rise_delay={2*step-1p} fall_delay={2*step-1p}
.model bit2 d_buffer rise_delay={4*step-1p} fall_delay={4*step-1p}
.model bit3 d_buffer rise_delay={8*step-1p} fall_delay={8*step-1p}
.model bit4 d_buffer rise_delay={16*step-1p} fall_delay={16*step-1p}
.model bit5 d_buffer rise_delay={32*step-1p} fall_delay={32*step-1p}
.model gate_bank d_lut table_values="00101111" rise_delay=1p fall_delay=1p
.ends

adrift [drift0_a drift1_a drift2_a drift3_a drift4_a drift5_a] [drift0 drift1 drift2 drift3 drift4 drift5] to_digital
xdrift q fine_in drift0 drift1 drift2 drift3 drift4 drift5 iclkb bank step={t_drift_step}

* FINE
* As in the cell, the code is taken while the bank rests, from its output fall
* to the next input rise, so an edge that enters after a code change carries
* the new code. Each bit gates its own delay branch, so a code change never
* finds a stale edge in an unused branch.
afidl [fine_in fine_out] fine_rest gate_nor
afap4 code4 fine_rest lo lo code_a4 NULL code_latch1
afap3 code3 fine_rest lo lo code_a3 NULL code_latch0
afap2 code2 fine_rest lo lo code_a2 NULL code_latch0
afap1 code1 fine_rest lo lo code_a1 NULL code_latch0
afap0 code0 fine_rest lo lo code_a0 NULL code_latch0
.model code_latch0 d_dlatch data_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=0
.model code_latch1 d_dlatch data_delay=1f enable_delay=1f set_delay=1f reset_delay=1f rise_delay=1p fall_delay=1p ic=1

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
* The drift bank's six pass gates come out of the fine bank's base delay.
.model fine_base d_buffer rise_delay={t_f0-11p} fall_delay={t_f0-11p}
.model fine_bit0 d_buffer rise_delay={t_lsb-1p} fall_delay={t_lsb-1p}
.model fine_bit1 d_buffer rise_delay={2*t_lsb-1p} fall_delay={2*t_lsb-1p}
.model fine_bit2 d_buffer rise_delay={4*t_lsb-1p} fall_delay={4*t_lsb-1p}
.model fine_bit3 d_buffer rise_delay={8*t_lsb-1p} fall_delay={8*t_lsb-1p}
.model fine_bit4 d_buffer rise_delay={16*t_lsb-1p} fall_delay={16*t_lsb-1p}
.model gate_fine d_lut table_values="00101111" rise_delay=1p fall_delay=1p

* OUTPUT, REPLICA AND DETECTOR
aout  fine_out dllclkt out_delay
arep  fine_out replica rep_delay
arxr  replica  fb      rx_r_delay
abufr fb       fbb     buf_delay
adref ref ref_det det_ref
adfb  fb  fb_det  det_fb
adet  fb_det ref_det lo lo decision NULL flop0
* The cells' retiming flop takes each decision at the next ICLK rise. The model decides at once,
* so its decision waits half a cycle first, to avoid taking the new one at that rise.
await decision decision_held half_cycle
aret  decision_held iclk lo lo early NULL flop0
.model out_delay d_buffer rise_delay={t_out} fall_delay={t_out}
.model rep_delay d_buffer rise_delay={t_fb-t_rx_r} fall_delay={t_fb-t_rx_r}
.model rx_r_delay d_buffer rise_delay={t_rx_r} fall_delay={t_rx_r}
.model det_ref   d_buffer rise_delay={1p + max(-t_ap, 0)} fall_delay={1p + max(-t_ap, 0)}
.model det_fb    d_buffer rise_delay={1p + max(t_ap, 0)} fall_delay={1p + max(t_ap, 0)}
.model half_cycle d_buffer rise_delay={tck/2} fall_delay={tck/2}

* CONTROL LOGIC
.include ctrl.inc

* Every node is digital and its events keep their own times, so a long step moves no edge at 800 MHz.
* A step under 1 ns keeps the VCD in fs.
.tran 250p {t_stop}

.control
set num_threads=1
run
eprvcd ckd replica dllclkt lock acqreq early count_ld launched ovf win sumhold sel holdl lclk ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31 code4 code3 code2 code1 code0 state2 state1 state0 cal_fail > model.vcd
quit
.endc

.end
