.subckt line16 A0 A16 FE FEB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16
+ IN INB S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 VREG VSS

* UNITS
* The entry passes its clock without inversion: odd units take INB and even units IN, so A0 rises
* for every IN rise whatever the count.
xunit0 A0 A1 FE FEB T0 TB0 T1 TB1 IN S0 VREG VSS unit
xunit1 A1 A2 FE FEB T1 TB1 T2 TB2 INB S1 VREG VSS unit
xunit2 A2 A3 FE FEB T2 TB2 T3 TB3 IN S2 VREG VSS unit
xunit3 A3 A4 FE FEB T3 TB3 T4 TB4 INB S3 VREG VSS unit
xunit4 A4 A5 FE FEB T4 TB4 T5 TB5 IN S4 VREG VSS unit
xunit5 A5 A6 FE FEB T5 TB5 T6 TB6 INB S5 VREG VSS unit
xunit6 A6 A7 FE FEB T6 TB6 T7 TB7 IN S6 VREG VSS unit
xunit7 A7 A8 FE FEB T7 TB7 T8 TB8 INB S7 VREG VSS unit
xunit8 A8 A9 FE FEB T8 TB8 T9 TB9 IN S8 VREG VSS unit
xunit9 A9 A10 FE FEB T9 TB9 T10 TB10 INB S9 VREG VSS unit
xunit10 A10 A11 FE FEB T10 TB10 T11 TB11 IN S10 VREG VSS unit
xunit11 A11 A12 FE FEB T11 TB11 T12 TB12 INB S11 VREG VSS unit
xunit12 A12 A13 FE FEB T12 TB12 T13 TB13 IN S12 VREG VSS unit
xunit13 A13 A14 FE FEB T13 TB13 T14 TB14 INB S13 VREG VSS unit
xunit14 A14 A15 FE FEB T14 TB14 T15 TB15 IN S14 VREG VSS unit
xunit15 A15 A16 FE FEB T15 TB15 T16 TB16 INB S15 VREG VSS unit

.ends line16
