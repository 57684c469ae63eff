* ------------------------------------------------------------------------------
* estro_trimdec.spice  TRIM to 15-bit thermometer
* ------------------------------------------------------------------------------

.subckt estro_trimdec VCORE VSS TRIM0 TRIM1 TRIM2 TRIM3
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* shared terms
Xany10  TRIM1 TRIM0       VSS VSS VCORE VCORE any10  sky130_fd_sc_hd__or2_1
Xcode3  TRIM1 TRIM0 TRIM2 VSS VSS VCORE VCORE code3  sky130_fd_sc_hd__a21o_1

* lower half, TRIM3 or the low code
Xt1  TRIM3 TRIM2 TRIM1 TRIM0 VSS VSS VCORE VCORE T1  sky130_fd_sc_hd__or4_1
Xt2  TRIM3 TRIM2 TRIM1       VSS VSS VCORE VCORE T2  sky130_fd_sc_hd__or3_1
Xt3  TRIM1 TRIM0 TRIM2 TRIM3 VSS VSS VCORE VCORE T3  sky130_fd_sc_hd__a211o_1
Xt4  TRIM3 TRIM2             VSS VSS VCORE VCORE T4  sky130_fd_sc_hd__or2_1
Xt5  TRIM2 any10 TRIM3       VSS VSS VCORE VCORE T5  sky130_fd_sc_hd__a21o_1
Xt6  TRIM2 TRIM1 TRIM3       VSS VSS VCORE VCORE T6  sky130_fd_sc_hd__a21o_1
Xt7  TRIM2 TRIM1 TRIM0 TRIM3 VSS VSS VCORE VCORE T7  sky130_fd_sc_hd__a31o_1

* a port cannot alias an input, so T8 is buffered
Xt8  TRIM3                   VSS VSS VCORE VCORE T8  sky130_fd_sc_hd__buf_1

* upper half, TRIM3 and the low code
Xt9  TRIM2 TRIM1 TRIM0 TRIM3 VSS VSS VCORE VCORE T9  sky130_fd_sc_hd__o31a_1
Xt10 TRIM2 TRIM1 TRIM3       VSS VSS VCORE VCORE T10 sky130_fd_sc_hd__o21a_1
Xt11 TRIM3 code3             VSS VSS VCORE VCORE T11 sky130_fd_sc_hd__and2_1
Xt12 TRIM3 TRIM2             VSS VSS VCORE VCORE T12 sky130_fd_sc_hd__and2_1
Xt13 TRIM1 TRIM0 TRIM2 TRIM3 VSS VSS VCORE VCORE T13 sky130_fd_sc_hd__o211a_1
Xt14 TRIM3 TRIM2 TRIM1       VSS VSS VCORE VCORE T14 sky130_fd_sc_hd__and3_1
Xt15 TRIM3 TRIM2 TRIM1 TRIM0 VSS VSS VCORE VCORE T15 sky130_fd_sc_hd__and4_1

.ends estro_trimdec
