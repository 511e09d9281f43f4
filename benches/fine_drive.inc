* CLOCK AND DRIVE
.param tck=1.25n
.param edge=80p
.param start=4.8n
.param tol=10p ; allowed beyond the old and new edges, as in the loop handoff case

* SUPPLIES
vdd vdd 0 {vdd}
vbank vbank 0 {vdd}
vmeter vmeter 0 {vdd}

* CLOCK
* The source and two kit inverters stand in for the pulse path ahead of SUM.
vclock clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {tck/2-edge} {tck})
rclock clock_source clock_pad 40
xpre1_n pre1 clock_pad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1_p pre1 clock_pad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_n pre2 pre1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_p pre2 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SUM-LIKE OUTPUT STAGE
* Same drive as the SUM output (2.5 um PMOS, 1.4 um NMOS) and the same route estimate.
.subckt sum_driver in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwire out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

* SPLIT INPUT
* About 5 fF of gate, with its own output loaded so that the Miller charge is real.
.subckt split_load in vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

