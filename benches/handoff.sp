handoff bench: coarse/fine handoff under a running 800 MHz clock, count 11 to 12
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/rx.sp
.include ../cells/clkbuf.sp
.include ../cells/det.sp
.include ../cells/launch.sp
.include ../cells/div.sp
.include ../cells/vreg.sp
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp
.include ../cells/capture.sp
.include ../cells/sum.sp
.include ../cells/fine.sp
.include ../cells/split.sp
.include ../cells/outbuf.sp
.include ../cells/replica.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options method=trap klu
.param tck=1.25n t_ck0=200p
.param count_before=11
.param preset_vreg=1.65

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* CK AND CKB
vckp ck_src 0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckn ckb_src 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p

* RECEIVERS AND CLOCK BUFFERS
xrxt ck ckb ref pd vpwr 0 rx
xrxb ckb ck rxb pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf
xbufb rxb iclkb vpwr 0 clkbuf
xdet ref fb iclk early vpwr 0 det
xdetdummy rxb 0 iclkb earlydummy vpwr 0 det

* DIVIDER
* RSTN rises in the ICLK low phase at every corner, so LCLK first rises on the ninth ICLK rise after
* it (near 12 ns at tt). ACQREQ stays low and the line stays in hold.
vrstn rstn_src 0 pwl(0 0 1.4n 0 1.5n {vdd})
rrstn rstn_src rstn 100
vacq acqreq 0 0
xdiv iclk iclkb rstn acqreq fwd bwd lclk sel sumhold hold win vpwr 0 div

* LOGIC OUTPUTS
* Kit flops clocked by LCLK stand in for the count and code registers of dll_ctrl, so LD, the new
* count bit and the fine code move together one clock-to-output after the LCLK rise, as in TRACK at
* the top rail. The code goes from 31 to 20 (unit_lsb 11, the unit over the LSB at tt), so C0, C1
* and C3 fall. The other bits hold their levels.
* Each output carries about 10 fF of route to the analog.
vnext next 0 pwl(0 0 5n 0 5.05n {vdd})
vnextb nextb 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xld_reg lclk next rstn 0 0 vpwr vpwr ld sky130_fd_sc_hd__dfrtp_1
xtd12_reg lclk next rstn 0 0 vpwr vpwr td12 sky130_fd_sc_hd__dfrtp_1
xc0_reg lclk nextb rstn 0 0 vpwr vpwr c0 sky130_fd_sc_hd__dfstp_1
xc1_reg lclk nextb rstn 0 0 vpwr vpwr c1 sky130_fd_sc_hd__dfstp_1
xc3_reg lclk nextb rstn 0 0 vpwr vpwr c3 sky130_fd_sc_hd__dfstp_1
vc2 c2 0 {vdd}
vc4 c4 0 {vdd}
xld_wire ld 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xtd12_wire td12 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc0_wire c0 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc1_wire c1 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3_wire c3 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
vtd0 td0 0 {count_before >= 0 ? vdd : 0}
vtd1 td1 0 {count_before >= 1 ? vdd : 0}
vtd2 td2 0 {count_before >= 2 ? vdd : 0}
vtd3 td3 0 {count_before >= 3 ? vdd : 0}
vtd4 td4 0 {count_before >= 4 ? vdd : 0}
vtd5 td5 0 {count_before >= 5 ? vdd : 0}
vtd6 td6 0 {count_before >= 6 ? vdd : 0}
vtd7 td7 0 {count_before >= 7 ? vdd : 0}
vtd8 td8 0 {count_before >= 8 ? vdd : 0}
vtd9 td9 0 {count_before >= 9 ? vdd : 0}
vtd10 td10 0 {count_before >= 10 ? vdd : 0}
vtd11 td11 0 {count_before >= 11 ? vdd : 0}
vtd13 td13 0 {count_before >= 13 ? vdd : 0}
vtd14 td14 0 {count_before >= 14 ? vdd : 0}
vtd15 td15 0 {count_before >= 15 ? vdd : 0}
vtd16 td16 0 {count_before >= 16 ? vdd : 0}
vtd17 td17 0 {count_before >= 17 ? vdd : 0}
vtd18 td18 0 {count_before >= 18 ? vdd : 0}
vtd19 td19 0 {count_before >= 19 ? vdd : 0}
vtd20 td20 0 {count_before >= 20 ? vdd : 0}
vtd21 td21 0 {count_before >= 21 ? vdd : 0}
vtd22 td22 0 {count_before >= 22 ? vdd : 0}
vtd23 td23 0 {count_before >= 23 ? vdd : 0}
vtd24 td24 0 {count_before >= 24 ? vdd : 0}
vtd25 td25 0 {count_before >= 25 ? vdd : 0}
vtd26 td26 0 {count_before >= 26 ? vdd : 0}
vtd27 td27 0 {count_before >= 27 ? vdd : 0}
vtd28 td28 0 {count_before >= 28 ? vdd : 0}
vtd29 td29 0 {count_before >= 29 ? vdd : 0}
vtd30 td30 0 {count_before >= 30 ? vdd : 0}
vtd31 td31 0 {count_before >= 31 ? vdd : 0}

* LINES AND CAPTURE
xvreg vddl vreg_cell 0 vreg
vlines vreg_cell vreg 0 $ meters the lines' current
.ic v(xvreg.gate)={vdd} v(vreg_cell)={preset_vreg}
xliner a0r a32r fe feb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12
+ tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclk iclkb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 vreg 0 line
* the fall line never runs forward
xlinef a0f a32f 0 vpwr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12
+ tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ iclkb iclk sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18
+ sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31 vreg 0 line
* bit 0 reads the launch latch, as in the IP
xcapture fired s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 a32r hold ld td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11
+ td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30
+ td31 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 ovf fe feb vpwr 0
+ capture
xlaunch fbb win hold a0r fired vpwr 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr 0 launch

* COUNT PRESET
* The capture latches start at the count before the handoff.
.ic v(xcapture.x_0)={count_before >= 0 ? vdd : 0}
.ic v(xcapture.x_1)={count_before >= 1 ? vdd : 0}
.ic v(xcapture.x_2)={count_before >= 2 ? vdd : 0}
.ic v(xcapture.x_3)={count_before >= 3 ? vdd : 0}
.ic v(xcapture.x_4)={count_before >= 4 ? vdd : 0}
.ic v(xcapture.x_5)={count_before >= 5 ? vdd : 0}
.ic v(xcapture.x_6)={count_before >= 6 ? vdd : 0}
.ic v(xcapture.x_7)={count_before >= 7 ? vdd : 0}
.ic v(xcapture.x_8)={count_before >= 8 ? vdd : 0}
.ic v(xcapture.x_9)={count_before >= 9 ? vdd : 0}
.ic v(xcapture.x_10)={count_before >= 10 ? vdd : 0}
.ic v(xcapture.x_11)={count_before >= 11 ? vdd : 0}
.ic v(xcapture.x_12)={count_before >= 12 ? vdd : 0}
.ic v(xcapture.x_13)={count_before >= 13 ? vdd : 0}
.ic v(xcapture.x_14)={count_before >= 14 ? vdd : 0}
.ic v(xcapture.x_15)={count_before >= 15 ? vdd : 0}
.ic v(xcapture.x_16)={count_before >= 16 ? vdd : 0}
.ic v(xcapture.x_17)={count_before >= 17 ? vdd : 0}
.ic v(xcapture.x_18)={count_before >= 18 ? vdd : 0}
.ic v(xcapture.x_19)={count_before >= 19 ? vdd : 0}
.ic v(xcapture.x_20)={count_before >= 20 ? vdd : 0}
.ic v(xcapture.x_21)={count_before >= 21 ? vdd : 0}
.ic v(xcapture.x_22)={count_before >= 22 ? vdd : 0}
.ic v(xcapture.x_23)={count_before >= 23 ? vdd : 0}
.ic v(xcapture.x_24)={count_before >= 24 ? vdd : 0}
.ic v(xcapture.x_25)={count_before >= 25 ? vdd : 0}
.ic v(xcapture.x_26)={count_before >= 26 ? vdd : 0}
.ic v(xcapture.x_27)={count_before >= 27 ? vdd : 0}
.ic v(xcapture.x_28)={count_before >= 28 ? vdd : 0}
.ic v(xcapture.x_29)={count_before >= 29 ? vdd : 0}
.ic v(xcapture.x_30)={count_before >= 30 ? vdd : 0}
.ic v(xcapture.x_31)={count_before >= 31 ? vdd : 0}
.ic v(xcapture.x_32)=0

* OUTPUT PATH AND REPLICA
xsum a0r a0f iclk sel sumhold q vpwr 0 sum
xfine q fout c0 c1 c2 c3 c4 vpwr 0 fine
xsplit fout outt outb vpwr 0 split
xoutt outt dllclkt vpwr 0 outbuf
xoutb outb dllclkb vpwr 0 outbuf
xreplica outt repp repn vpwr 0 replica
xrxr repp repn fb pd vpwr 0 rx
xbufr fb fbb vpwr 0 clkbuf wp=5.33 wn=2

* EQUILIBRIUM
* A second regulator, idle in the transient, whose resistive load is set to the lines' own V/I
xvregdc vddl vreg_dc 0 vreg
rlines_dc vreg_dc 0 1g

.tran 2p 25n 0 10p

.control
save v(vreg) v(vpwr) v(dllclkt) v(a0r) v(a0f) v(iclk) v(iclkb) v(lclk) v(ld) v(t12) v(c0) v(hold)
+ v(fout) i(vlines) v(vreg_dc)

* LINE CURRENT
* A short run at the count before the handoff. The lines draw C V f, so their load is taken as a
* resistance and the idle regulator gives the level that VREG starts from in the measured run.
tran 2p 8n 0 10p
let half_line = v(vreg)[0] / 2
let a0f_first = -1
meas tran a0f_first when v(a0f)=$&half_line rise=1
let load_from = a0f_first + 0.5 * 1.25e-9
let load_to = load_from + 2 * 1.25e-9
if a0f_first < 0 | load_to > 8e-9
  echo "handoff: the lines were not running within 8 ns"
  quit 1
end
meas tran lines_current avg i(vlines) from=$&load_from to=$&load_to
meas tran lines_level avg v(vreg) from=$&load_from to=$&load_to
let load = lines_level / lines_current
alter rlines_dc = $&load
op
let level = v(vreg_dc)
set preset = "$&level"
alterparam preset_vreg = $preset
reset

* MEASURED RUN
tran 2p 25n 0 10p
meas tran vreg_first find v(vreg) at=10p
meas tran hold_max max v(hold) from=1n to=25n
let half = v(vpwr)[0] / 2
let period = 1.25e-9
let ck0 = 200e-12
echo "handoff: VREG starts at $&vreg_first V, equilibrium $preset V"

* HANDOFF TIMES
* The new count reaches the lines when T12 rises. Its phase is taken from the ICLK rise before it.
let t_ld = -1
let t_t12 = -1
let t_c0 = -1
meas tran t_ld when v(ld)=$&half rise=1
meas tran t_t12 when v(t12)=$&half rise=1
meas tran t_c0 when v(c0)=$&half fall=1
if t_ld < 0 | t_t12 < 0 | t_c0 < 0
  echo "handoff: LD, T12 or C0 never moved"
  quit 1
end
let look_back = t_t12 - period
meas tran iclk_rise_before when v(iclk)=$&half rise=1 td=$&look_back
if iclk_rise_before > t_t12
  let look_back = t_t12 - 2 * period
  meas tran iclk_rise_before when v(iclk)=$&half rise=1 td=$&look_back
end
let load_after_iclk_rise_ps = (t_t12 - iclk_rise_before) * 1e12
let code_after_iclk_rise_ps = (t_c0 - iclk_rise_before) * 1e12
let ld_to_t12_ps = (t_t12 - t_ld) * 1e12
print load_after_iclk_rise_ps code_after_iclk_rise_ps ld_to_t12_ps hold_max

* DLLCLKT EDGES
* Every rise from 5 ns on. The window runs from four cycles before the load to eight after it,
* which covers the path of about three cycles at ss_hot and leaves settled cycles on both sides.
* Rises are counted on the waveform first, so that no measure runs past the last edge.
let high_level = v(dllclkt) gt half
let points = length(high_level)
let rising = (high_level[1,points-1] - high_level[0,points-2]) gt 0.5
let late = time[1,points-1] gt 5e-9
let edges = floor(mean(rising * late) * (points - 1) + 0.5)
if edges > 40
  let edges = 40
end
let rises = vector(40)
let falls = vector(40)
let index = 1
while index <= edges
  meas tran edge when v(dllclkt)=$&half rise=$&index td=5n
  let rises[index - 1] = edge
  if index < edges
    meas tran fall when v(dllclkt)=$&half fall=1 td=$&edge
    let falls[index - 1] = fall
  end
  let index = index + 1
end
let window_from = t_t12 - 4 * period
let window_to = t_t12 + 8 * period
if edges < 8 | rises[edges - 1] < window_to - period
  echo "handoff: DLLCLKT stopped before the end of the window ($&edges rises)"
  quit 1
end

* STEP, MISSING EDGES AND DUTY
* The cycle-to-cycle move of the CK-to-DLLCLKT delay is the DLLCLKT period less tCK. A period near
* two or more cycles is a missing edge and one under half a cycle an extra edge. Delays are printed
* from the CK rise two cycles before the one each window edge follows, and a later edge takes as many
* CK rises on as its period holds, so a missing edge shows as a jump of a whole cycle.
let step_worst = 0
let before_worst = 0
let missing = 0
let extra = 0
let duty_worst = 50
let ck_index = -1
let first_delay = -1
let last_delay = -1
let index = 1
while index < edges
  let edge = rises[index]
  let move = (rises[index] - rises[index - 1] - period) * 1e12
  let cycles = (rises[index] - rises[index - 1]) / period
  let high = 100 * (falls[index - 1] - rises[index - 1]) / (rises[index] - rises[index - 1])
  if edge >= window_from & edge <= window_to
    if ck_index < 0
      let ck_index = floor((edge - ck0) / period) - 2
    else
      let ck_index = ck_index + floor(cycles + 0.5)
    end
    let delay = (edge - ck0 - ck_index * period) * 1e12
    let after_load = (edge - t_t12) * 1e12
    if first_delay < 0
      let first_delay = delay
    end
    let last_delay = delay
    echo "handoff edge at $&after_load ps from the load: delay $&delay ps, move $&move ps, duty before it $&high %"
    if abs(move) > abs(step_worst)
      let step_worst = move
    end
    if cycles > 1.5
      let missing = missing + floor(cycles + 0.5) - 1
    end
    if cycles < 0.5
      let extra = extra + 1
    end
    if abs(high - 50) > abs(duty_worst - 50)
      let duty_worst = high
    end
  end
  if edge < window_from & edge > window_from - 4 * period
    if abs(move) > abs(before_worst)
      let before_worst = move
    end
  end
  let index = index + 1
end
let handoff_step_ps = abs(step_worst)
let handoff_step_signed_ps = step_worst
let handoff_missing_edges = missing
let handoff_extra_edges = extra
let handoff_duty_worst_pct = duty_worst
let handoff_baseline_move_ps = abs(before_worst)
let handoff_delay_shift_ps = last_delay - first_delay
print handoff_step_ps handoff_step_signed_ps handoff_missing_edges handoff_extra_edges handoff_duty_worst_pct
print handoff_baseline_move_ps handoff_delay_shift_ps
quit
.endc

.end
