entry bench: hold-path entry at count 0 against the launch's entry copy
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/unit.sp
.include ../cells/line16.sp
.include ../cells/line.sp
.include ../cells/launch.sp
.include ../cells/sum.sp
.include ../cells/clkbuf.sp
.include ../cells/vreg.sp
.options method=trap

* SUPPLIES
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}

* CLOCKS
* CLK and FB come from identical sources through the IP's buffers, so the two delays start from
* edges of the same shape apart from the buffers' loads.
vclk clk_src 0 pulse(0 {vdd} 0.26n 80p 80p 545p 1.25n)
vclkb clkb_src 0 pulse({vdd} 0 0.26n 80p 80p 545p 1.25n)
vfbb fbb_src 0 pulse(0 {vdd} 0.26n 80p 80p 545p 1.25n)
rclk clk_src clk_in 40
rclkb clkb_src clkb_in 40
rfbb fbb_src fbb_in 40
xbufi clk_in iclk vpwr 0 clkbuf
xbufib clkb_in iclkb vpwr 0 clkbuf
xbuff fbb_in fbb vpwr 0 clkbuf wp=5.33 wn=2

* LINES AT COUNT 0, HELD
xvreg vddl vreg 0 vreg
xline a0 a32 0 vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr iclk iclkb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vreg 0 line
xlinef a0f a32f 0 vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr iclkb iclk sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31 vreg 0 line

* A0 LOADS
* The launch never fires (WIN and HOLD low), so it only loads A0 and carries the entry copy.
xlaunch fbb 0 0 a0 fired vpwr 0 launch
xlaunchdummy 0 0 0 a0f fireddummy vpwr 0 launch
xsum a0 a0f iclk 0 0 q vpwr 0 sum

.tran 5p 6.5n
.control
set num_threads=1
run
meas tran vreg_v find v(vreg) at=5n
let half_line = vreg_v / 2
meas tran iclk_rise when v(iclk)=0.9 rise=4
meas tran a0_rise when v(a0)=$&half_line rise=1 td=$&iclk_rise
meas tran fbb_rise when v(fbb)=0.9 rise=4
meas tran copy_rise when v(xlaunch.entry)=0.9 rise=1 td=$&fbb_rise
let hold_entry_ps = 1e12 * (a0_rise - iclk_rise)
let copy_entry_ps = 1e12 * (copy_rise - fbb_rise)
let entry_short_ps = hold_entry_ps - copy_entry_ps
print hold_entry_ps copy_entry_ps entry_short_ps
.endc
.end
