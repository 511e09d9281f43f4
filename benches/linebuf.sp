Linebuf: CK-to-DLLCLKT delay under 50 mV, 20 MHz ripple on VDDL, full count, 800 MHz, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/line.sp"

.options method=trap klu
.param tck=1.25n t_ck0=200p
.param ripple=0

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 sin({vdd} {ripple} 20meg 0)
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

* LINES AT COUNT 31
xvreg vddl vreg_cell 0 vreg
.ic v(xvreg.gate)={vdd}
vlines vreg_cell vreg 0 $ meters the lines' current
* thermometer held by the capture outputs, static here
xliner a0r a32r 0 vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iclk iclkb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vreg 0 line
xlinef a0f a32f 0 vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iclkb iclk
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31
+ vreg 0 line
xlaunch fbb 0 0 a0r fired vpwr 0 launch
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
xbufr fb fbb vpwr 0 clkbuf wp=5.33 wn=2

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

.tran 2p 80.5n 0 10p

.control
save v(vreg) v(vpwr) v(dllclkt) v(a0f) i(vlines) v(vreg_dc)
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
  echo "linebuf: the lines were not running within 10 ns"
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

* RIPPLE
* The ripple starts at 0 with the run. Its own start-up term decays with the VREG time constant (about
* 20 ns at full count), so the delay is taken from 25 ns, over 44 rises (53.75 ns, more than one 50 ns
* period). What is left of that term adds to the figure.
* VREG is averaged over each clock cycle, which leaves the 20 MHz ripple without the edge steps.
alterparam ripple = 25m
alterparam release = $release
reset
alter vset = $preset
tran 2p 80.5n 0 10p
meas tran vreg_first find v(vreg) at=10p
echo "linebuf: ripple run starts VREG at $&vreg_first V"
let half = v(vpwr)[0] / 2
let tck = 1.25e-9
let latest = -1
let earliest = 1
let vreg_high = 0
let vreg_low = 10
let failed = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  let rise = -1
  meas tran rise when v(dllclkt)=$&half rise=$n td=25n
  if rise < 0
    let failed = 1
  end
  let offset = rise - $n * tck
  if offset > latest
    let latest = offset
  end
  if offset < earliest
    let earliest = offset
  end
  let from = 25e-9 + ($n - 1) * tck
  let to = from + tck
  meas tran cycle_mean avg v(vreg) from=$&from to=$&to
  if cycle_mean > vreg_high
    let vreg_high = cycle_mean
  end
  if cycle_mean < vreg_low
    let vreg_low = cycle_mean
  end
end
meas tran vreg_mean avg v(vreg) from=25n to=78.75n
meas tran vreg_early avg v(vreg) from=25n to=28.75n
meas tran vreg_late avg v(vreg) from=75n to=78.75n

* FIGURES
if failed = 0
  let ripple_delay_pp_ps = 1e12 * (latest - earliest)
  let vreg_ripple_mv = 1e3 * (vreg_high - vreg_low)
  let vreg_rejection_db = 20 * ln(50 / vreg_ripple_mv) / ln(10)
  let delay_per_mv_ps = ripple_delay_pp_ps / vreg_ripple_mv
  let vreg_v = vreg_mean
  let vreg_preset_v = $preset
  let vreg_drift_mv = 1e3 * (vreg_late - vreg_early)
  print ripple_delay_pp_ps vreg_ripple_mv vreg_rejection_db delay_per_mv_ps
  print vreg_v vreg_preset_v vreg_drift_mv
else
  echo "linebuf: DLLCLKT has fewer than 44 rises after 25 ns"
end
quit
.endc

.end
