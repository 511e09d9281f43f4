sum combiner and acquisition mux: set and reset delays, duty, mux delay, supply current and mode changes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/sum.sp
.include ../cells/fine.sp

.param tck=1.25n
.param edge=80p
.param line={vdd-0.2}

* SUPPLIES
vdd vdd 0 {vdd}
vsum vsum 0 {vdd}
vline vline 0 {line}

* LINE ENDS
* A copy of a unit's backward stage on the line rail, enables on, drives each A0 node, loaded like a line
* node (about 25 fF). SUM's two triggers have different trip points, so the edge rate must be a line's.
vset_source set_source 0 pulse({line} 0 0.95n {edge} {edge} {tck/2-edge} {tck})
vrst_source rst_source 0 pulse({line} 0 {0.95n+tck/2} {edge} {edge} {tck/2-edge} {tck})
rset_source set_source set_gate 40
rrst_source rst_source rst_gate 40
xset_line_pe set_p 0 vline vline sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58
xset_line_pd setin set_gate set_p vline sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xset_line_nd setin set_gate set_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_line_ne set_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58
xset_node setin 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xrst_line_pe rst_p 0 vline vline sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58
xrst_line_pd rstin rst_gate rst_p vline sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xrst_line_nd rstin rst_gate rst_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst_line_ne rst_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58
xrst_node rstin 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* ICLK
* Two kit inverters stand in for the clock buffer.
vclock_source clock_source 0 pulse(0 {vdd} 0.05n {edge} {edge} {tck/2-edge} {tck})
rclock_source clock_source clock_gate 40
xclock1_n clock1 clock_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock1_p clock1 clock_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2_n iclk clock1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2_p iclk clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclock_wire iclk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* MODE CONTROLS
* HOLD and SEL rise together on an ICLK low phase while Q is low, SEL falls on a later ICLK
* low phase, and HOLD falls after it while SETIN is high, as the sequencer orders them.
.param hold_on=8.3n
.param sel_off=13.4n
.param hold_off=13.8n
vsel_source sel_source 0 pwl(0 0 {hold_on} 0 {hold_on+100p} {vdd} {sel_off} {vdd} {sel_off+100p} 0)
vhold_source hold_source 0 pwl(0 0 {hold_on} 0 {hold_on+100p} {vdd} {hold_off} {vdd} {hold_off+100p} 0)
rsel_source sel_source sel 50
rhold_source hold_source hold 50

* DEVICE UNDER TEST
xsum setin rstin iclk sel hold q vsum 0 sum

* FINE AT CODE 16 AS THE LOAD
xfine q fine_out 0 0 0 0 vdd vdd 0 fine
xsplit_n split_out fine_out 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsplit_p split_out fine_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsplit_next split_out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.csparam half={vdd/2}
.csparam line_half={(vdd-0.2)/2}
.csparam line_low={0.2*(vdd-0.2)}
.csparam line_high={0.8*(vdd-0.2)}
.csparam low_level={0.2*vdd}
.csparam high_level={0.8*vdd}
.csparam quiet_level={0.1*vdd}
* A 5 ps step limit and a tighter reltol, because the set and reset delays differ by a few ps.
.options method=trap reltol=1e-4
.tran 1p 17n 0 5p

.control
run

* SET AND RESET
meas tran set_delay trig v(setin) val=$&line_half rise=1 td=4.5n targ v(q) val=$&half rise=1 td=4.5n
meas tran rst_delay trig v(rstin) val=$&line_half rise=1 td=5.1n targ v(q) val=$&half fall=1 td=5.1n
meas tran q_rise_a when v(q)=$&half rise=1 td=4.5n
meas tran q_fall_a when v(q)=$&half fall=1 td=4.5n
meas tran q_rise_b when v(q)=$&half rise=1 td=5.7n
let sum_set_ps = set_delay*1e12
let sum_rst_ps = rst_delay*1e12
let sum_imbalance_ps = abs(sum_set_ps - sum_rst_ps)
let sum_duty_pct = 100*(q_fall_a - q_rise_a)/(q_rise_b - q_rise_a)
let sum_duty_error_pct = abs(sum_duty_pct - 50)
meas tran q_rise_low when v(q)=$&low_level rise=1 td=4.5n
meas tran q_rise_high when v(q)=$&high_level rise=1 td=4.5n
meas tran q_fall_high when v(q)=$&high_level fall=1 td=$&q_rise_high
meas tran q_fall_low when v(q)=$&low_level fall=1 td=$&q_fall_high
meas tran in_rise_low when v(setin)=$&line_low rise=1 td=4.5n
meas tran in_rise_high when v(setin)=$&line_high rise=1 td=4.5n
let sum_rise_ps = (q_rise_high - q_rise_low)*1e12
let sum_fall_ps = (q_fall_low - q_fall_high)*1e12
let line_edge_ps = (in_rise_high - in_rise_low)*1e12
print sum_set_ps sum_rst_ps sum_imbalance_ps sum_duty_pct sum_duty_error_pct
print sum_rise_ps sum_fall_ps line_edge_ps

* MUX
meas tran mux_delay trig v(iclk) val=$&half rise=1 td=9.9n targ v(q) val=$&half rise=1 td=9.9n
let mux_ps = mux_delay*1e12
print mux_ps

* SUPPLY
meas tran sum_average avg i(vsum) from=2.2n to=7.2n
let sum_idd_ua = -sum_average*1e6
print sum_idd_ua

* MODE CHANGES
* From 8 ns on, Q must rise on the four ICLK rises while SEL is high, stay low from the SEL
* fall until the first set after HOLD falls, and then follow SETIN again: six rises that each
* cross the 20%, 50% and 80% levels, and a first set as fast as a normal one.
let window = time gt 8n
let last = length(time) - 1
let prior = last - 1
let over_mid = v(q) gt half
let over_low = v(q) gt low_level
let over_high = v(q) gt high_level
let rises_mid = mean(window[1,$&last]*over_mid[1,$&last]*(1-over_mid[0,$&prior]))*last
let rises_low = mean(window[1,$&last]*over_low[1,$&last]*(1-over_low[0,$&prior]))*last
let rises_high = mean(window[1,$&last]*over_high[1,$&last]*(1-over_high[0,$&prior]))*last
meas tran quiet_max max v(q) from=13.7n to=14.7n
meas tran resume_setin when v(setin)=$&line_half rise=1 td=13.9n
meas tran resume_q when v(q)=$&half rise=1 td=13.9n
let resume_ps = (resume_q - resume_setin)*1e12
let counts_ok = (abs(rises_mid - 6) lt 0.5)*(abs(rises_low - 6) lt 0.5)*(abs(rises_high - 6) lt 0.5)
let mux_glitch_free = counts_ok*(quiet_max lt quiet_level)*(abs(resume_ps - sum_set_ps) lt 5)
print rises_low rises_mid rises_high quiet_max resume_ps
print mux_glitch_free
quit
.endc

.end
