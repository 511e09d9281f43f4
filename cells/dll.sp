.subckt dll CK CKB DLLCLKT DLLCLKB RSTN ACQREQ PD LD C0 C1 C2 C3 C4
+ TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TD8 TD9 TD10 TD11 TD12 TD13 TD14 TD15 TD16 TD17 TD18 TD19 TD20 TD21 TD22 TD23 TD24 TD25 TD26 TD27 TD28 TD29 TD30 TD31
+ LCLK EARLY OVF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VPWR VDDL VSS

* RECEIVERS AND CLOCK BUFFERS
xrxt CK CKB REF PD VPWR VSS rx
xrxb CKB CK RXB PD VPWR VSS rx
xrxr REPP REPN FB PD VPWR VSS rx
xbuft REF ICLK VPWR VSS clkbuf
xbufb RXB ICLKB VPWR VSS clkbuf
* FBB drives only the launch, so its buffer has a third of the output stage (cells/clkbuf.sp)
xbufr FB FBB VPWR VSS clkbuf wp=5.33 wn=2

* DETECTOR
xdet REF FB ICLK EARLY VPWR VSS det
* RX_B sees the same load as RX_T and RX_R
xdetdummy RXB VSS ICLKB EARLYDUMMY VPWR VSS det

* DIVIDER AND SEQUENCER
xdiv ICLK ICLKB RSTN ACQREQ FWD BWD LCLK SEL SUMHOLD HOLD WIN VPWR VSS div

* LINES
xvreg VDDL VREG VSS vreg
xliner A0R A32R FE FEB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31
+ ICLK ICLKB
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ VREG VSS line
* the fall line never runs forward
xlinef A0F A32F VSS VPWR
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31
+ ICLKB ICLK
+ SF0 SF1 SF2 SF3 SF4 SF5 SF6 SF7 SF8 SF9 SF10 SF11 SF12 SF13 SF14 SF15 SF16 SF17 SF18 SF19 SF20 SF21 SF22 SF23 SF24 SF25 SF26 SF27 SF28 SF29 SF30 SF31
+ VREG VSS line
* bit 0 of the capture reads the launch latch, so a launch just before the freeze counts as 0
xcapture
+ FIRED S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ A32R HOLD LD
+ TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TD8 TD9 TD10 TD11 TD12 TD13 TD14 TD15 TD16 TD17 TD18 TD19 TD20 TD21 TD22 TD23 TD24 TD25 TD26 TD27 TD28 TD29 TD30 TD31
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31
+ OVF FE FEB VPWR VSS capture
xlaunch FBB WIN HOLD A0R FIRED VPWR VSS launch
* idle launch output, so both A0 nodes carry the same drain
xlaunchdummy VSS VSS VSS A0F FIREDDUMMY VPWR VSS launch

* OUTPUT PATH
xsum A0R A0F ICLK SEL SUMHOLD Q VPWR VSS sum
xfine Q FOUT C0 C1 C2 C3 C4 VPWR VSS fine
xsplit FOUT OUTT OUTB VPWR VSS split
xoutt OUTT DLLCLKT VPWR VSS outbuf
xoutb OUTB DLLCLKB VPWR VSS outbuf
xreplica OUTT REPP REPN VPWR VSS replica
.ends
