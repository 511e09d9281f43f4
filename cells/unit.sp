.subckt unit AL AR FE FEB TL TLB TR TRB IN S VDD VSS

* FORWARD AL TO AR
* Data devices sit at the output and are drawn as two fingers around one drain, to keep the line node light.
xfwd_pe fwd_p FEB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58 $ wide, it is off the node so only its resistance counts
xfwd_pd AR AL fwd_p VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 2.5x the n side, equal rise and fall
xfwd_nd AR AL fwd_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low Vt for speed at the slow corner
xfwd_ne fwd_n FE VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58 $ standard Vt, see below

* BACKWARD AR TO AL
* Exact copy of the forward pair, so both directions see the same devices and node loads.
* The n enables are standard Vt because a disabled low-Vt enable leaks its internal node away
* at 110 C, which makes the delay of each edge depend on the one before it.
xbwd_pe bwd_p TRB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58 $ same as forward
xbwd_pd AL AR bwd_p VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as forward
xbwd_nd AL AR bwd_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as forward
xbwd_ne bwd_n TR VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58 $ same as forward

* ENTRY IN TO AL
* Two pass paths from the clock, each on only while TL=1 and TR=0, so no decoder is needed.
* The node side of each path is a full transmission gate (n1 with pn, p1 with np). In the forward
* run p1 and np conduct and hang ent_p on the node, in hold n1 and pn hang ent_n on it. Both
* pairs follow the node over its whole swing, so the two directions carry the same load at every
* corner, where single pass devices cut off at a Vt that moves with the corner.
* At the slow corner the held line amplifies a duty error at its input about fourfold over 31
* units, so the p path is sized for a 50 % duty at the entry node rather than for speed.
* The entry node swings to VDD, 0.2 V above the rail. The p drains on it are then forward biased by
* 0.2 V, which draws no measurable current.
xent_n1 AL TL ent_n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89 $ small, it loads the node in both modes
xent_pn AL TLB ent_n VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same size as p1
xent_n2 ent_n TRB IN VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.1233 as=0.2465 pd=1.14 ps=2.28 $ off the node, sets the falling entry edge
xent_p1 AL TR ent_p VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.1015 pd=1.98 ps=0.99 $ small, it loads the node in both modes
xent_np AL TRB ent_p VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ below n1, trimmed for forward and backward units within 1 % with the gated entry clocks
xent_p2 ent_p TLB IN VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=0.5075 as=1.015 pd=3.79 ps=7.58 $ off the node, sets the rising entry edge

* SENSE
xsense_n S AL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on the node
xsense_p S AL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* NODE LOAD
xnode AL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest plate, about 2.6 fF, stands for the node wiring (about 15 um of metal 1 and 2)

.ends unit
