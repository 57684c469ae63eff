* ------------------------------------------------------------------------------
* estro_div.spice  Twelve-unit PMOS divider with cold capacitive divider
* ------------------------------------------------------------------------------
.subckt estro_div VDDA VSS TAP BYP_N1 BYP_N2 BYP_N3 BYP_N4 PD_H COLD IBN PWRUP

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* 10/0.6 in four 2.5 um fingers: 252 nA at 0.3 V a unit (tt, 27 C) and a 23 mV
* lag on the warm 100 us fall at ss. The model gives narrow fingers more current
* a micron, so the finger width is part of the size. 6 um2 of gate gives a ratio
* sigma near 1.1%; twice the area would double the warm lag. Each unit has its
* own n-well at its source, drawn about 3.7 x 7 um.
* Every device is written one finger to an instance, as it will be drawn: the
* kit's corner shifts follow an instance's width, not its finger's.
Xu1_1  n0     n0     n1   n1   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu1_2  n0     n0     n1   n1   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu1_3  n0     n0     n1   n1   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu1_4  n0     n0     n1   n1   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu2_1  n1     n1     TAP  TAP  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu2_2  n1     n1     TAP  TAP  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu2_3  n1     n1     TAP  TAP  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu2_4  n1     n1     TAP  TAP  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu3_1  TAP    TAP    n3   n3   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu3_2  TAP    TAP    n3   n3   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu3_3  TAP    TAP    n3   n3   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu3_4  TAP    TAP    n3   n3   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu4_1  n3     n3     n4   n4   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu4_2  n3     n3     n4   n4   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu4_3  n3     n3     n4   n4   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu4_4  n3     n3     n4   n4   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu5_1  n4     n4     n5   n5   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu5_2  n4     n4     n5   n5   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu5_3  n4     n4     n5   n5   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu5_4  n4     n4     n5   n5   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu6_1  n5     n5     n6   n6   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu6_2  n5     n5     n6   n6   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu6_3  n5     n5     n6   n6   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu6_4  n5     n5     n6   n6   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu7_1  n6     n6     n7   n7   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu7_2  n6     n6     n7   n7   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu7_3  n6     n6     n7   n7   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu7_4  n6     n6     n7   n7   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu8_1  n7     n7     n8   n8   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu8_2  n7     n7     n8   n8   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu8_3  n7     n7     n8   n8   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu8_4  n7     n7     n8   n8   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu9_1  n8     n8     n9   n9   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu9_2  n8     n8     n9   n9   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu9_3  n8     n8     n9   n9   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu9_4  n8     n8     n9   n9   sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu10_1 n9     n9     n10  n10  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu10_2 n9     n9     n10  n10  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu10_3 n9     n9     n10  n10  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu10_4 n9     n9     n10  n10  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu11_1 n10    n10    n11  n11  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu11_2 n10    n10    n11  n11  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu11_3 n10    n10    n11  n11  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu11_4 n10    n10    n11  n11  sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu12_1 n11    n11    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu12_2 n11    n11    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu12_3 n11    n11    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185
Xu12_4 n11    n11    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6 nf=1 ad=0.3625 as=0.5437 pd=2.79 ps=4.185

* well to substrate
Xw1    VSS    n1     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw2    VSS    TAP    sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw3    VSS    n3     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw4    VSS    n4     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw5    VSS    n5     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw6    VSS    n6     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw7    VSS    n7     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw8    VSS    n8     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw9    VSS    n9     sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw10   VSS    n10    sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw11   VSS    n11    sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21
Xw12   VSS    VDDA   sky130_fd_pr__model__parasitic__diode_pd2nw area=26 perim=21

* ------------------------------------------------------------------------------
* Power-down and bypass
* ------------------------------------------------------------------------------
* The string opens in power-down only while COLD is clear (pd_on = PD_H nand
* cold_n). A cold string keeps its ratio through power-down, because it would
* take tens of ms to settle again from VDDA.
Xpdp1  pd_on  PD_H   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xpdp2  pd_on  cold_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xpdn1  pd_on  PD_H   pdm  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xpdn2  pdm    cold_n VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* PD switch and bypasses are sized on the ff, 85 C string current at the trip
* (2.4 uA), where they move the ratio by at most 0.03% at any level.
Xpd_1  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_2  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_3  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_4  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_5  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_6  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_7  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xpd_8  n0     pd_on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.9062 pd=5.29 ps=6.6125
Xbyp1_1 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_2 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_3 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_4 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_5 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_6 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_7 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_8 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_9 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_10 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_11 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_12 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_13 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_14 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_15 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp1_16 n11    BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_1 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_2 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_3 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_4 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_5 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_6 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_7 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_8 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_9 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_10 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_11 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_12 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_13 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_14 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_15 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp2_16 n10    BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_1 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_2 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_3 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_4 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_5 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_6 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_7 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_8 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_9 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_10 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_11 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_12 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_13 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_14 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_15 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp3_16 n9     BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_1 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_2 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_3 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_4 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_5 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_6 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_7 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_8 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_9 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_10 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_11 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_12 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_13 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_14 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_15 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512
Xbyp4_16 n8     BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.8156 pd=5.29 ps=5.9512

* ------------------------------------------------------------------------------
* Capacitor select
* ------------------------------------------------------------------------------
* COLD alone engages Cb and the selected Cff segment, whatever the decision.
* 5 V logic at minimum size; it carries no static current.
Xcip   cold_n COLD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xcin   cold_n COLD   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* Drivers of the TAP switch gates are long, so each edge takes tens of ns and
* the gate charge spreads over the plate as it arrives. Logic-size drivers
* kicked TAP by 12 mV for a nanosecond on every engagement. en_b idles at
* VSS. Idling it at the hold bus saved 0.5 mV of kick, but below VDDA 1.8 V the
* follower has no headroom, the bus sits far above TAP, and the Cb switch then
* conducted with COLD clear.
Xcbp   en_b   cold_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xcbn   en_b   cold_n VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* Cff segments follow Cb through en_b_n, so the first switch to close finds
* 100 fF on TAP and the second finds Cb. Both closing at once doubled the kick.
Xbnp   en_b_n en_b   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xbnn   en_b_n en_b   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* The segment enables take en_b_n through two more long stages, so that as
* COLD clears en_b_n and the dummy finish their edge while the Cff plate is
* still on TAP. Taken straight from en_b_n, the segment switch opened first and
* the rest of the edge moved TAP, then alone, by 4.5 mV at sf.
Xbdp1  en_b_m en_b_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xbdn1  en_b_m en_b_n VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xbdp2  en_b_d en_b_m VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xbdn2  en_b_d en_b_m VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* all_n is low while no bypass is on (T = 12)
Xalp1  all_n  BYP_N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xalp2  all_n  BYP_N2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xalp3  all_n  BYP_N3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xalp4  all_n  BYP_N4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xaln1  all_n  BYP_N1 alm1 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xaln2  alm1   BYP_N2 alm2 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xaln3  alm2   BYP_N3 alm3 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xaln4  alm3   BYP_N4 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* segment enables, en = en_b_d nor select_n, long as the drivers above
Xe12p1 e12m   en_b_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe12p2 en12   all_n  e12m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe12n1 en12   en_b_d VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe12n2 en12   all_n  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe11p1 e11m   en_b_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe11p2 en11   BYP_N1 e11m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe11n1 en11   en_b_d VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe11n2 en11   BYP_N1 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe10p1 e10m   en_b_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe10p2 en10   BYP_N2 e10m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe10n1 en10   en_b_d VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe10n2 en10   BYP_N2 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe9p1  e9m    en_b_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe9p2  en9    BYP_N3 e9m  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe9n1  en9    en_b_d VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe9n2  en9    BYP_N3 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe8p1  e8m    en_b_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe8p2  en8    BYP_N4 e8m  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe8n1  en8    en_b_d VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xe8n2  en8    BYP_N4 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* hold enables
Xi12p  en12_n en12   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xi12n  en12_n en12   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xi11p  en11_n en11   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xi11n  en11_n en11   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xi10p  en10_n en10   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xi10n  en10_n en10   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xi9p   en9_n  en9    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xi9n   en9_n  en9    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xi8p   en8_n  en8    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58
Xi8n   en8_n  en8    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* ------------------------------------------------------------------------------
* Plate switches
* ------------------------------------------------------------------------------
* Every plate sits on TAP or on the hold bus, never floating. NMOS only, so no
* junction on TAP faces the VDDA well. Minimum size: 8 kOhm against 0.5 pF.
* The Cb plate reaches the bus only when COLD is clear and en_b_n shows its
* TAP switch open, so a disengagement never joins TAP to the bus. With cold_n
* alone the two overlapped for the slow en_b edge, and a disengagement at
* VDDA 1.4 V pulled TAP 0.24 V up to the bus.
Xsb    pb     en_b   TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xhb    pb     cold_n hbm  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xhb2   hbm    en_b_n hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xs12   p12    en12   TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xh12   p12    en12_n hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xs11   p11    en11   TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xh11   p11    en11_n hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xs10   p10    en10   TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xh10   p10    en10_n hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xs9    p9     en9    TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xh9    p9     en9_n  hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xs8    p8     en8    TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
Xh8    p8     en8_n  hold VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* A dummy on TAP, gated in opposite phase to the Cb switch, takes back the
* channel charge that the Cb switch leaves on TAP as COLD clears (9 mV at tt
* without it). Dummies on the Cff switches too over-cancelled, to 21 mV.
Xdb    TAP    en_b_n TAP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* ------------------------------------------------------------------------------
* Power-up discharge
* ------------------------------------------------------------------------------
* TAP is held at VSS while PWRUP is high after a power-up from zero. Below
* about 1 V at ss, -40 C no plate switch has gate drive, so the Cff plate rides
* near 0.88 x VDDA, and when the switches close it leaves TAP several percent
* above its ratio for tens of ms. Discharged with the plates, TAP rises to its
* ratio from below once the hold ends. Minimum size: the string gives it nA.
Xpu    TAP    PWRUP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* ------------------------------------------------------------------------------
* Plate hold
* ------------------------------------------------------------------------------
Xhold VDDA VSS TAP hold hold IBN estro_hold

* Native clamp: holds the bus near -0.2 V once the follower stops at low VDDA,
* before any plate switch (gate at VSS) can conduct backwards into TAP. L = 20
* keeps its leak at 0.6 nA at ff, 85 C.
Xcl    hold   VSS    VSS  VSS  sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20  nf=1  ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* ------------------------------------------------------------------------------
* Capacitive divider
* ------------------------------------------------------------------------------
* Equal 2.95 x 2.95 um MIM units of 19.2 fF. Cff/(Cff + Cb + C_TAP) = 2/T is
* set by the counts, for an effective C_TAP of 5.4 units (string wells and
* gates, switch junctions and the comparator input, from the cold falls). Eighty
* units in Cb + C_TAP put every Cff within 1.3% of its exact count.
*
*   Segment    T    Units   C (fF)
*   Cb         -    75      1442
*   Cff12      12   16      308
*   Cff11      11   18      346
*   Cff10      10   20      384
*   Cff9       9    23      442
*   Cff8       8    27      519

* The unit lines from here to the end are typed out by estro/divcaps.py
* (python3 -m estro.divcaps). Change the counts there, not here.

* Cb
Xcb1     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb2     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb3     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb4     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb5     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb6     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb7     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb8     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb9     VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb10    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb11    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb12    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb13    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb14    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb15    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb16    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb17    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb18    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb19    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb20    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb21    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb22    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb23    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb24    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb25    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb26    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb27    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb28    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb29    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb30    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb31    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb32    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb33    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb34    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb35    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb36    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb37    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb38    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb39    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb40    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb41    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb42    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb43    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb44    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb45    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb46    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb47    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb48    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb49    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb50    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb51    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb52    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb53    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb54    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb55    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb56    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb57    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb58    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb59    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb60    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb61    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb62    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb63    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb64    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb65    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb66    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb67    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb68    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb69    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb70    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb71    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb72    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb73    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb74    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xcb75    VSS  pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 12
Xf12_1   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_2   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_3   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_4   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_5   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_6   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_7   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_8   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_9   VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_10  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_11  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_12  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_13  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_14  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_15  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf12_16  VDDA p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 11
Xf11_1   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_2   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_3   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_4   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_5   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_6   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_7   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_8   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_9   VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_10  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_11  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_12  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_13  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_14  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_15  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_16  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_17  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf11_18  VDDA p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 10
Xf10_1   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_2   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_3   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_4   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_5   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_6   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_7   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_8   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_9   VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_10  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_11  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_12  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_13  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_14  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_15  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_16  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_17  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_18  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_19  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf10_20  VDDA p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 9
Xf9_1    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_2    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_3    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_4    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_5    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_6    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_7    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_8    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_9    VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_10   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_11   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_12   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_13   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_14   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_15   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_16   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_17   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_18   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_19   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_20   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_21   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_22   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf9_23   VDDA p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 8
Xf8_1    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_2    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_3    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_4    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_5    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_6    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_7    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_8    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_9    VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_10   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_11   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_12   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_13   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_14   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_15   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_16   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_17   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_18   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_19   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_20   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_21   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_22   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_23   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_24   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_25   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_26   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Xf8_27   VDDA p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

.ends estro_div
