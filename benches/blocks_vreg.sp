Blocks: regulator output against line current, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"

vddl vddl 0 {vdd}
xvreg vddl vreg 0 vreg
iline vreg 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc iline 0 3m 20u
wrdata vreg.dat v(vreg)
quit
.endc

.end
