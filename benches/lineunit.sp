lemur-strobe line unit bench: forward and backward unit delay of the rise line at full count, 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/rx.sp
.include ../cells/clkbuf.sp
.include ../cells/det.sp
.include ../cells/vreg.sp
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp
.include ../cells/launch.sp
.include ../cells/sum.sp
.include ../cells/fine.sp
.include ../cells/split.sp
.include ../cells/outbuf.sp
.include ../cells/replica.sp

.options method=trap klu
.param tck=1.25n t_ck0=200p
.param fwd=1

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

* DIVIDER CLOCK INPUTS
* one gate pair on each clock, as estimated in the rx bench
xdivp divclk iclk vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdivn divclk iclk 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdivbp divclkb iclkb vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdivbn divclkb iclkb 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* LINES
xvreg vddl vreg_cell 0 vreg
.ic v(xvreg.gate)={vdd}
vlines vreg_cell vreg 0 $ meters the lines' current
* The rise line runs forward (fwd=1) from a launch at A0, or is held at count 31 (fwd=0). The fall
* line is held at count 31 in both, so VREG carries a line load in the forward run too.
vfe fe 0 {vdd*fwd}
vfeb feb 0 {vdd*(1-fwd)}
vheld held 0 {vdd*(1-fwd)}
vreleased released 0 {vdd*fwd}
xliner a0r a32r fe feb
+ held held held held held held held held held held held held held held held held held held held held held held held held held held held held held held held held
+ released released released released released released released released released released released released released released released released released released released released released released released released released released released released released released released released
+ iclk iclkb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vreg 0 line
xlinef a0f a32f 0 vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iclkb iclk
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31
+ vreg 0 line

* LAUNCH
* HOLD and WIN rise early in the forward run, and an FBB rise through the clock buffer at 3 ns
* launches the edge at A0, as in the blocks bench.
vhold hold 0 pulse(0 {vdd*fwd} 0.1n 50p 50p 20n 40n)
vfbb fbb_source 0 pulse(0 {vdd*fwd} 3n 50p 50p 0.5n 20n)
rfbb fbb_source fbb_in 40
xfbb fbb_in fbb vpwr 0 clkbuf wp=5.33 wn=2
xlaunch fbb hold hold a0r fired vpwr 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr 0 launch

* CAPTURE INPUTS
* Copies of the capture's input gates on the rise line only. The fall line's sense outputs are open,
* as in cells/dll.sp.
xa32r_n a32r_s a32r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa32r_p a32r_s a32r vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each S drives one chain gate and one set gate of the capture, about 2.5 fF. S0 is left open,
* because the capture reads the launch latch for bit 0.
xs1_n s1_y s1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_p s1_y s1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_n s2_y s2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_p s2_y s2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3_n s3_y s3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_p s3_y s3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs4_n s4_y s4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4_p s4_y s4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs5_n s5_y s5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs5_p s5_y s5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs6_n s6_y s6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs6_p s6_y s6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs7_n s7_y s7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs7_p s7_y s7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs8_n s8_y s8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs8_p s8_y s8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs9_n s9_y s9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs9_p s9_y s9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs10_n s10_y s10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs10_p s10_y s10 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs11_n s11_y s11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs11_p s11_y s11 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs12_n s12_y s12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs12_p s12_y s12 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs13_n s13_y s13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs13_p s13_y s13 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs14_n s14_y s14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs14_p s14_y s14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs15_n s15_y s15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs15_p s15_y s15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs16_n s16_y s16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs16_p s16_y s16 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs17_n s17_y s17 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs17_p s17_y s17 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs18_n s18_y s18 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs18_p s18_y s18 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs19_n s19_y s19 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs19_p s19_y s19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs20_n s20_y s20 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs20_p s20_y s20 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs21_n s21_y s21 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs21_p s21_y s21 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs22_n s22_y s22 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs22_p s22_y s22 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs23_n s23_y s23 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs23_p s23_y s23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs24_n s24_y s24 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs24_p s24_y s24 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs25_n s25_y s25 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs25_p s25_y s25 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs26_n s26_y s26 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs26_p s26_y s26 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs27_n s27_y s27 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs27_p s27_y s27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs28_n s28_y s28 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs28_p s28_y s28 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs29_n s29_y s29 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs29_p s29_y s29 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs30_n s30_y s30 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs30_p s30_y s30 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs31_n s31_y s31 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs31_p s31_y s31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* OUTPUT PATH
xsum a0r a0f iclk 0 0 q vpwr 0 sum
xfine q fout 0 0 0 0 vpwr vpwr 0 fine
xsplit fout outt outb vpwr 0 split
xoutt outt dllclkt vpwr 0 outbuf
xoutb outb dllclkb vpwr 0 outbuf
xreplica outt repp repn vpwr 0 replica
xrxr repp repn fb pd vpwr 0 rx

* VREG PRESET
* The switch holds VREG at VREG_SET from the operating point until RELEASE. A measured run keeps it
* closed until both lines are full, so the follower takes over their current at its own level. Released
* at time 0, VREG would first rise by several mV on the current that the idle lines do not draw yet.
.param release=2p
vset vreg_set 0 {vdd-0.1}
vset_on set_on 0 pwl(0 1 {release} 1 {release+1p} 0)
sset vreg vreg_set set_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1m roff=1t

* EQUILIBRIUM
* A second regulator, idle in the transient, whose resistive load is set to the lines' own V/I
xvregdc vddl vreg_dc 0 vreg
rlines_dc vreg_dc 0 1g

.tran 2p 13n 0 10p

.control
save v(vreg) v(a0r) v(a0f) v(xliner.xfirst.a1) v(xliner.xfirst.a7) v(xliner.xfirst.a13) v(xliner.xsecond.a3) v(xliner.xsecond.a9) v(xliner.xsecond.a15) i(vlines) v(vreg_dc)
* HOLD AT COUNT 31
alterparam fwd = 0
reset

* LINE CURRENT
* One short run from the switch's default level. Over two cycles after the fall line's first output
* edge every unit of both lines switches, and the lines draw C V f, so the load is taken as a resistance.
tran 2p 10n 0 10p
let half_line = v(vreg)[0] / 2
let a0f_first = -1
meas tran a0f_first when v(a0f)=$&half_line rise=1
let load_from = a0f_first + 0.5 * 1.25e-9
let load_to = load_from + 2 * 1.25e-9
if a0f_first < 0 | load_to > 10e-9
  echo "lineunit: the lines were not running within 10 ns"
  quit
end
meas tran lines_current avg i(vlines) from=$&load_from to=$&load_to
meas tran lines_level avg v(vreg) from=$&load_from to=$&load_to
let load = lines_level / lines_current
set release = "$&load_from"

* EQUILIBRIUM
alter rlines_dc = $&load
op
let level = v(vreg_dc)
set preset = "$&level"
alterparam release = $release
reset
alter vset = $preset
tran 2p 13n 0 10p
meas tran vreg_first find v(vreg) at=10p
echo "lineunit: hold run starts VREG at $&vreg_first V"
let half_line = mean(v(vreg)) / 2
let a31_fall = -1
let a1_fall = -1
* The fall is followed from A31 to A1 in hops of six units (under 1.1 ns at ss_hot), shorter than the
* 1.25 ns between falls at any node, so each hop takes the same edge.
meas tran a31_fall when v(xliner.xsecond.a15)=$&half_line fall=1 td=6n
meas tran a25_fall when v(xliner.xsecond.a9)=$&half_line fall=1 td=$&a31_fall
meas tran a19_fall when v(xliner.xsecond.a3)=$&half_line fall=1 td=$&a25_fall
meas tran a13_fall when v(xliner.xfirst.a13)=$&half_line fall=1 td=$&a19_fall
meas tran a7_fall when v(xliner.xfirst.a7)=$&half_line fall=1 td=$&a13_fall
meas tran a1_fall when v(xliner.xfirst.a1)=$&half_line fall=1 td=$&a7_fall
if a31_fall < 0 | a1_fall < 0
  echo "lineunit: the held line lost the edge between A31 and A1"
  quit
end
meas tran vreg_hold avg v(vreg) from=$&a31_fall to=$&a1_fall

* PULSE AT A0
* The held line amplifies a duty error at its entry, so the narrower of the high and low pulses at
* A0 shows how far the line is from losing the clock. Taken on a settled cycle from 9 ns.
let a0_rise = -1
let a0_fall = -1
let a0_next = -1
meas tran a0_rise when v(a0r)=$&half_line rise=1 td=9n
meas tran a0_fall when v(a0r)=$&half_line fall=1 td=$&a0_rise
meas tran a0_next when v(a0r)=$&half_line rise=1 td=$&a0_fall
if a0_rise < 0 | a0_fall < 0 | a0_next < 0
  echo "lineunit: the held line gives no whole cycle at A0 after 9 ns"
  quit
end
let a0_high = 1e12 * (a0_fall - a0_rise)
let a0_low = 1e12 * (a0_next - a0_fall)
set pulse_high = "$&a0_high"
set pulse_low = "$&a0_low"
let backward_delay = a1_fall - a31_fall
set backward = "$&backward_delay"
set hold_vreg = "$&vreg_hold"
let drift_from = a1_fall - 1.25e-9
let drift_to = a31_fall + 1.25e-9
meas tran vreg_early avg v(vreg) from=$&a31_fall to=$&drift_to
meas tran vreg_late avg v(vreg) from=$&drift_from to=$&a1_fall
let vreg_move = 1e3 * (vreg_late - vreg_early)
set drift = "$&vreg_move"

* FORWARD RUNS
* VREG cannot follow the load within one acquisition, so the forward unit is wanted at the level of the
* held line. Two forward runs start at that level and 30 mV below it, and the forward delay is
* interpolated to the hold level from the VREG average over each edge's flight. The switch opens at
* 2 ps here, before the launch.
alterparam fwd = 1
alterparam release = 2p
set failed = 0
foreach shift 0 0.03
  let start_level = $hold_vreg - $shift
  set start = "$&start_level"
  reset
  alter vset = $start
  tran 2p 13n 0 10p
  meas tran vreg_first find v(vreg) at=10p
  echo "lineunit: forward run starts VREG at $&vreg_first V"
  let half_line = mean(v(vreg)) / 2
  * HOLD rising at 0.1 ns sends a pulse down the line ahead of the launch, and it reaches the far
  * units after the launch (A19 at 3.3 ns, A31 at 5.3 ns at ss_hot). The launched edge is followed
  * in hops of six units, about 1 ns each, so that every hop takes the launched edge.
  let a1_rise = -1
  let a7_rise = -1
  let a13_rise = -1
  let a19_rise = -1
  let a25_rise = -1
  let a31_rise = -1
  meas tran a1_rise when v(xliner.xfirst.a1)=$&half_line rise=1 td=3n
  meas tran a7_rise when v(xliner.xfirst.a7)=$&half_line rise=1 td=$&a1_rise
  meas tran a13_rise when v(xliner.xfirst.a13)=$&half_line rise=1 td=$&a7_rise
  meas tran a19_rise when v(xliner.xsecond.a3)=$&half_line rise=1 td=$&a13_rise
  meas tran a25_rise when v(xliner.xsecond.a9)=$&half_line rise=1 td=$&a19_rise
  meas tran a31_rise when v(xliner.xsecond.a15)=$&half_line rise=1 td=$&a25_rise
  if a1_rise < 0 | a7_rise < 0 | a13_rise < 0 | a19_rise < 0 | a25_rise < 0 | a31_rise < 0
    set failed = 1
  end
  meas tran vreg_flight avg v(vreg) from=$&a1_rise to=$&a31_rise
  let forward_delay = a31_rise - a1_rise
  if $shift = 0
    set forward_high = "$&forward_delay"
    set vreg_high = "$&vreg_flight"
  else
    set forward_low = "$&forward_delay"
    set vreg_low = "$&vreg_flight"
  end
end

* FIGURES
let slope = ($forward_high - $forward_low) / ($vreg_high - $vreg_low)
let forward = $forward_high + slope * ($hold_vreg - $vreg_high)
let unit_fwd_ps = forward / 30 * 1e12
let unit_bwd_ps = $backward / 30 * 1e12
if $failed = 0 & unit_bwd_ps > 0
  let unit_mismatch_pct = 100 * (forward / $backward - 1)
  let vreg_hold_v = $hold_vreg
  let unit_supply_ps_per_mv = slope / 30 * 1e12 * 1e-3
  let vreg_preset_v = $preset
  let vreg_drift_mv = $drift
  let a0_high_ps = $pulse_high
  let a0_low_ps = $pulse_low
  let a0_narrowest = a0_high_ps
  if a0_low_ps < a0_high_ps
    let a0_narrowest = a0_low_ps
  end
  let a0_narrowest_pct = 100 * a0_narrowest / (0.5 * 1250)
  print unit_fwd_ps unit_bwd_ps unit_mismatch_pct vreg_hold_v unit_supply_ps_per_mv
  print vreg_preset_v vreg_drift_mv a0_high_ps a0_low_ps a0_narrowest_pct
else
  echo "lineunit: an edge was not found"
end
quit
.endc

.end
