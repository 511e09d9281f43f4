#!/usr/bin/env tclsh
# usage: tclsh scripts/dll_bench.tcl blocks|loop   (run by signoff, which sets SIGNOFF_*)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]

set mode [lindex $argv 0]
if {$mode ni {blocks loop}} {
    puts stderr "usage: dll_bench.tcl blocks|loop"
    exit 2
}
spice::setup
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set preset_ps [expr {[info exists ::env(PRESET)] ? $::env(PRESET) : 300}]
if {![string is double -strict $preset_ps]} {
    puts stderr "PRESET must be a number of ps, not $preset_ps"
    exit 2
}
set tck 1.25e-9

# DECK PIECES
proc bits {prefix from to} {
    set names {}
    for {set index $from} {$index <= $to} {incr index} {
        lappend names $prefix$index
    }
    return [join $names]
}

proc front_end {{pd_source 1}} {
    set power_down [expr {$pd_source ? "vpd pd 0 0" : ""}]
    return [string map [list @PD@ $power_down] {
.param tck=1.25n t_ck0=200p
vdd vpwr 0 {vdd}
vddl vddl 0 {vdd}
vckp ck_src 0 pulse(0.5 1.0 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
vckn ckb_src 0 pulse(1.0 0.5 {t_ck0-50p} 100p 100p {tck/2-100p} {tck})
rckp ck_src ck 40
rckn ckb_src ckb 40
cpadp ck 0 0.3p
cpadn ckb 0 0.3p
@PD@
}]
}

# A thermometer of count N on nodes PREFIXt0..31 and PREFIXtb0..31, from static sources.
proc count_sources {prefix count {bits 32}} {
    set lines {}
    for {set index 0} {$index < $bits} {incr index} {
        set level [expr {$index <= $count ? "{vdd}" : 0}]
        set inverse [expr {$index <= $count ? 0 : "{vdd}"}]
        lappend lines "v${prefix}t$index ${prefix}t$index 0 $level"
        lappend lines "v${prefix}tb$index ${prefix}tb$index 0 $inverse"
    }
    return [join $lines \n]
}

# The receivers, clock buffers and detector loads as in the loop, and the line regulator.
proc receivers {} {
    return {
xrxt ck ckb ref pd vpwr 0 rx
xrxb ckb ck rxb pd vpwr 0 rx
xbuft ref iclk vpwr 0 clkbuf
xbufb rxb iclkb vpwr 0 clkbuf
xdet ref fb early vpwr 0 det
xdetdummy rxb 0 earlyb vpwr 0 det
xvreg vddl vreg 0 vreg
.ic v(xvreg.gate)={vdd}
}
}

# A line16 in hold mode at a count of 0 to 15, standing for a rise line whose upper half is idle.
proc short_line {name count in inb} {
    set t [bits ${name}t 0 16]
    set tb [bits ${name}tb 0 16]
    set s [bits ${name}s 0 15]
    return "[count_sources $name $count 17]
x${name} ${name}a0 ${name}a16 0 vpwr $t $tb $in $inb $s vreg 0 line16
x${name}launch 0 0 0 ${name}a0 ${name}fired vpwr 0 launch"
}

# A whole line of 32 units in hold mode at COUNT, with its launch load, as the loop's lines.
proc full_line {name count in inb} {
    set t [bits ${name}t 0 31]
    set tb [bits ${name}tb 0 31]
    set s [bits ${name}s 0 31]
    return "[count_sources $name $count]
x${name} ${name}a0 ${name}a32 0 vpwr $t $tb $in $inb $s vreg 0 line
x${name}launch 0 0 0 ${name}a0 ${name}fired vpwr 0 launch"
}

# The open loop at a fixed count with fine code 16. Both lines are whole, so ICLK and ICLKB carry the
# loop's line entries. The divider's clock inputs are left out: at tt they moved the count-4 error by
# 2 ps and made the deck 1.7 times slower (one run with and one without).
proc open_loop_deck {name count} {
    return "
.include @ROOT@/cells/line.sp
[front_end]
[receivers]
[full_line pr $count iclk iclkb]
[full_line pf $count iclkb iclk]
xsum pra0 pfa0 iclk 0 0 q vpwr 0 sum
vc4 c4 0 {vdd}
xfine q fout 0 0 0 0 c4 vpwr 0 fine
xsplit fout outt outb vpwr 0 split
xoutt outt dllclkt vpwr 0 outbuf
xoutb outb dllclkb vpwr 0 outbuf
xreplica outt repp repn vpwr 0 replica
xrxr repp repn fb pd vpwr 0 rx
xbufr fb fbb vpwr 0 clkbuf
.options klu
.tran 2p 9n 0 4p
.meas tran t_iclk when v(iclk)={vdd/2} rise=5
.meas tran t_zero when v(pra0)={vdd/2-0.1} rise=5
.meas tran t_fout when v(fout)={vdd/2} rise=5
.meas tran t_fb when v(fb)={vdd/2} rise=5
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata $name.dat v(ck) v(ckb) v(repp) v(repn)
quit
.endc
"
}

# BLOCKS
# Five decks run side by side, because edges in one circuit would cut the time steps of the others:
# the rise line held at count 31, the forward run, the open loop at counts 0 and 4 with fine code 16,
# and the fine bank at codes 0 and 31.
proc start_blocks {} {
    set t [bits fullt 0 31]
    set tb [bits fulltb 0 31]
    set s [bits fulls 0 31]
    spice::start hold "rise line held at count 31 at $::corner" "
.include @ROOT@/cells/line.sp
[front_end]
[receivers]
[count_sources full 31]
xfull fulla0 fulla32 0 vpwr $t $tb iclk iclkb $s vreg 0 line
xfulllaunch 0 0 0 fulla0 fullfired vpwr 0 launch
[short_line zero 0 iclkb iclk]
xsum fulla0 zeroa0 0 0 0 sumq vpwr 0 sum
xfine sumq fineq 0 0 0 0 0 vpwr 0 fine
.options klu
.tran 2p 9n 0 4p
.meas tran t_iclk when v(iclk)={vdd/2} rise=5
.meas tran t_full when v(fulla0)={vdd/2-0.1} rise=last
.meas tran bwd_24 when v(xfull.xsecond.a8)={vdd/2-0.1} cross=9
.meas tran bwd_8 when v(xfull.xfirst.a8)={vdd/2-0.1} cross=9
.meas tran vreg_v avg v(vreg) from=4n to=9n
"

    # The enables are on from the start; HOLD rises early so the line settles to its idle pattern long
    # before the launch.
    set t [bits fwdt 0 16]
    set tb [bits fwdtb 0 16]
    set s [bits fwds 0 15]
    spice::start forward "forward run at $::corner" "
[front_end]
xvreg vddl vreg 0 vreg
.ic v(xvreg.gate)={vdd}
[count_sources fwd -1 17]
xfwd fwda0 fwda16 vpwr 0 $t $tb 0 0 $s vreg 0 line16
vhold hold 0 pulse(0 {vdd} 0.1n 50p 50p 20n 40n)
vfbb fbb_src 0 pulse(0 {vdd} 3n 50p 50p 0.5n 20n)
xfbb fbb_src fbb vpwr 0 clkbuf
xlaunch fbb hold hold fwda0 fired vpwr 0 launch
.options klu
.tran 2p 6.5n 0 4p
.meas tran fwd_4 when v(xfwd.a4)={vdd/2-0.1} cross=1 td=3n
.meas tran fwd_12 when v(xfwd.a12)={vdd/2-0.1} cross=1 td=3n
"

    spice::start path "open loop at count 0, fine code 16, at $::corner" [open_loop_deck path 0]
    spice::start path4 "open loop at count 4, fine code 16, at $::corner" [open_loop_deck path4 4]

    spice::start fine "fine bank at codes 0 and 31 at $::corner" "
[front_end]
vhi hi 0 {vdd}
xrxt ck ckb ref pd vpwr 0 rx
xdrive ref drive vpwr 0 clkbuf
xfine0 drive f0 0 0 0 0 0 vpwr 0 fine
xfine31 drive f31 hi hi hi hi hi vpwr 0 fine
xload0 f0 f0t f0b vpwr 0 split
xload31 f31 f31t f31b vpwr 0 split
.tran 2p 6n 0 4p
.meas tran t_fine0 when v(f0)={vdd/2} rise=3
.meas tran t_fine31 when v(f31)={vdd/2} rise=3
"
}

# The CK-to-replica error of an open-loop deck, the mean of its last three settled cycles.
proc open_loop_error {name} {
    global tck
    set table [measure::read_table [file join $spice::folder $name.dat] {time v(ck) v(ckb) v(repp) v(repn)}]
    set pairs [measure::ck_replica_errors [measure::column $table time] [measure::column $table v(ck)] \
        [measure::column $table v(ckb)] [measure::column $table v(repp)] [measure::column $table v(repn)] $tck 0.05]
    set settled [lsearch -all -inline -not -exact [measure::delays $pairs] missing]
    if {[llength $settled] < 3} {
        error "blocks: the open loop $name gave fewer than three replica edges"
    }
    return [measure::mean [lrange $settled end-2 end]]
}

proc finish_blocks {} {
    global tck
    lassign [spice::finish hold] hold hold_s
    lassign [spice::finish forward] forward forward_s
    lassign [spice::finish path] path path_s
    lassign [spice::finish path4] path4 path4_s
    lassign [spice::finish fine] fine fine_s

    set fwd [expr {([spice::value $forward fwd_12] - [spice::value $forward fwd_4]) / 8.0}]
    set bwd [expr {([spice::value $hold bwd_8] - [spice::value $hold bwd_24]) / 16.0}]
    set unit [expr {($fwd + $bwd) / 2.0}]

    # count 0 leaves within its cycle; the full count is placed near count 0 plus 31 backward units
    set count0 [expr {fmod([spice::value $path t_zero] - [spice::value $path t_iclk] + 10 * $tck, $tck)}]
    set raw [expr {[spice::value $hold t_full] - [spice::value $hold t_iclk]}]
    set line_full [expr {$raw + round(($count0 + 31 * $bwd - $raw) / $tck) * $tck}]

    set fine_range [expr {[spice::value $fine t_fine31] - [spice::value $fine t_fine0]}]
    set replica [expr {fmod([spice::value $path t_fb] - [spice::value $path t_fout] + 10 * $tck, $tck)}]

    # open-loop errors at counts 0 and 4, replica crossing against CK, over the last cycles
    set path_error [open_loop_error path]
    set path4_error [open_loop_error path4]

    return [dict create unit $unit fwd $fwd bwd $bwd line_full $line_full count0 $count0 \
        fine_range $fine_range replica $replica path_error $path_error path4_error $path4_error \
        vreg [spice::value $hold vreg_v] seconds [expr {max($hold_s, $forward_s, $path_s, $path4_s, $fine_s)}]]
}

proc print_blocks {blocks} {
    puts [measure::figure unit_ps [dict get $blocks unit] 1e12]
    puts [measure::figure unit_fwd_ps [dict get $blocks fwd] 1e12]
    puts [measure::figure unit_bwd_ps [dict get $blocks bwd] 1e12]
    puts [measure::figure unit_mismatch_pct [expr {100.0 * ([dict get $blocks fwd] - [dict get $blocks bwd]) / [dict get $blocks unit]}]]
    puts [measure::figure count0_ps [dict get $blocks count0] 1e12]
    puts [measure::figure line_full_ns [dict get $blocks line_full] 1e9]
    puts [measure::figure fine_range_ps [dict get $blocks fine_range] 1e12]
    puts [measure::figure replica_ns [dict get $blocks replica] 1e9]
    puts [measure::figure line_reach_ns [expr {[dict get $blocks line_full] + [dict get $blocks replica]}] 1e9]
    puts [measure::figure path_error_ps [dict get $blocks path_error] 1e12]
    puts [measure::figure path4_error_ps [dict get $blocks path4_error] 1e12]
    puts [measure::figure blocks_run_s [dict get $blocks seconds]]
}

start_blocks
set blocks [finish_blocks]
print_blocks $blocks
if {$mode eq "blocks"} {
    exit 0
}

# LOOP
source [file join $here loop.tcl]
run_loop $blocks $preset_ps
