* ------------------------------------------------------------------------------
* estro_div.spice  Quarter-unit PMOS divider with cold feed-forward
* ------------------------------------------------------------------------------
.subckt estro_div VDDA VSS TAP BYP_N1 BYP_N2 BYP_N3 BYP_N4 PD_H COLD DEC_H VREF IBN

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* Forty-eight quarter units, four to a whole unit (n1 to n11 are the whole-unit nodes).
* TAP is seven quarters up, because the zero-TC voltage of the reference sits at 0.42 V.
* A quarter carries 69 mV at 3.3 V, so L = 0.35 and W = 100 give 60 to 75 nA at tt, 27 C.
xu1  n0   n0   q1   q1   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu2  q1   q1   q2   q2   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu3  q2   q2   q3   q3   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu4  q3   q3   n1   n1   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu5  n1   n1   q5   q5   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu6  q5   q5   q6   q6   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu7  q6   q6   TAP  TAP  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu8  TAP  TAP  n2   n2   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu9  n2   n2   q9   q9   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu10 q9   q9   q10  q10  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu11 q10  q10  q11  q11  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu12 q11  q11  n3   n3   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu13 n3   n3   q13  q13  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu14 q13  q13  q14  q14  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu15 q14  q14  q15  q15  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu16 q15  q15  n4   n4   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu17 n4   n4   q17  q17  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu18 q17  q17  q18  q18  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu19 q18  q18  q19  q19  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu20 q19  q19  n5   n5   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu21 n5   n5   q21  q21  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu22 q21  q21  q22  q22  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu23 q22  q22  q23  q23  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu24 q23  q23  n6   n6   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu25 n6   n6   q25  q25  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu26 q25  q25  q26  q26  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu27 q26  q26  q27  q27  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu28 q27  q27  n7   n7   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu29 n7   n7   q29  q29  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu30 q29  q29  q30  q30  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu31 q30  q30  q31  q31  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu32 q31  q31  n8   n8   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu33 n8   n8   q33  q33  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu34 q33  q33  q34  q34  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu35 q34  q34  q35  q35  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu36 q35  q35  n9   n9   sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu37 n9   n9   q37  q37  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu38 q37  q37  q38  q38  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu39 q38  q38  q39  q39  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu40 q39  q39  n10  n10  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu41 n10  n10  q41  q41  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu42 q41  q41  q42  q42  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu43 q42  q42  q43  q43  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu44 q43  q43  n11  n11  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu45 n11  n11  q45  q45  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu46 q45  q45  q46  q46  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu47 q46  q46  q47  q47  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6
xu48 q47  q47  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* n-well to substrate, one well a unit (kit n-well junction, cathode on the well)
xw1  VSS  q1   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw2  VSS  q2   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw3  VSS  q3   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw4  VSS  n1   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw5  VSS  q5   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw6  VSS  q6   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw7  VSS  TAP  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw8  VSS  n2   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw9  VSS  q9   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw10 VSS  q10  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw11 VSS  q11  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw12 VSS  n3   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw13 VSS  q13  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw14 VSS  q14  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw15 VSS  q15  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw16 VSS  n4   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw17 VSS  q17  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw18 VSS  q18  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw19 VSS  q19  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw20 VSS  n5   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw21 VSS  q21  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw22 VSS  q22  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw23 VSS  q23  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw24 VSS  n6   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw25 VSS  q25  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw26 VSS  q26  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw27 VSS  q27  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw28 VSS  n7   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw29 VSS  q29  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw30 VSS  q30  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw31 VSS  q31  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw32 VSS  n8   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw33 VSS  q33  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw34 VSS  q34  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw35 VSS  q35  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw36 VSS  n9   sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw37 VSS  q37  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw38 VSS  q38  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw39 VSS  q39  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw40 VSS  n10  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw41 VSS  q41  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw42 VSS  q42  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw43 VSS  q43  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw44 VSS  n11  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw45 VSS  q45  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw46 VSS  q46  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw47 VSS  q47  sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48
xw48 VSS  VDDA sky130_fd_pr__model__parasitic__diode_pd2nw area=144 perim=48

* ------------------------------------------------------------------------------
* Power-down and bypass
* ------------------------------------------------------------------------------
* PD switch and bypasses are sized for the ff, 85 C string current (7.4 uA), where a
* 2 um device drops 27 mV and moves the ratio by 0.65%.
xpdip  pd_n   PD_H   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdin  pd_n   PD_H   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd    n0     pd_n   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

xbyp1  n11    BYP_N1 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbyp2  n10    BYP_N2 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbyp3  n9     BYP_N3 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbyp4  n8     BYP_N4 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Feed-forward select
* ------------------------------------------------------------------------------
* cold_n = not (COLD and DEC_H)
xcdp1  cold_n COLD   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdp2  cold_n DEC_H  VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdn1  cold_n COLD   cdm    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdn2  cdm    DEC_H  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* all_n low while no bypass is on
xalp1  all_n  BYP_N1 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xalp2  all_n  BYP_N2 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xalp3  all_n  BYP_N3 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xalp4  all_n  BYP_N4 VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaln1  all_n  BYP_N1 alm1   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaln2  alm1   BYP_N2 alm2   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaln3  alm2   BYP_N3 alm3   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaln4  alm3   BYP_N4 VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment enables, en_T = not (cold_n or select_n)
xe12p1 e12m   cold_n VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe12p2 en12   all_n  e12m   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe12n1 en12   cold_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe12n2 en12   all_n  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe11p1 e11m   cold_n VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe11p2 en11   BYP_N1 e11m   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe11n1 en11   cold_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe11n2 en11   BYP_N1 VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe10p1 e10m   cold_n VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe10p2 en10   BYP_N2 e10m   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe10n1 en10   cold_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe10n2 en10   BYP_N2 VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe9p1 e9m   cold_n VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe9p2 en9   BYP_N3 e9m   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe9n1 en9   cold_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe9n2 en9   BYP_N3 VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe8p1 e8m   cold_n VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe8p2 en8   BYP_N4 e8m   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe8n1 en8   cold_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe8n2 en8   BYP_N4 VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Capacitive divider
* ------------------------------------------------------------------------------
* Cb stays on TAP. Switched with COLD, its open plate drifts to an undefined voltage at
* -40 C and steps TAP by -317 mV when COLD sets.
* Every Cff plate sits either on TAP or on the hold bus at VREF. A floating plate
* followed VDDA below VSS on a fall and turned its TAP switch on backwards.
* Cff11 is sized on the fall at tt and ss, -40 C, with the plates held (2.643 and
* 2.690 V); the other segments take the same scale, not yet simulated one by one.
xcb    TAP    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

xsw12  cff12  en12   TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw11  cff11  en11   TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10  cff10  en10   TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9   cff9   en9    TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8   cff8   en8    TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcff12 VDDA   cff12  sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xcff11 VDDA   cff11  sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xcff10 VDDA   cff10  sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
xcff9  VDDA   cff9   sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xcff8  VDDA   cff8   sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4

* ------------------------------------------------------------------------------
* Plate hold
* ------------------------------------------------------------------------------
* enable inverters, logic size as the enables above
xi12p  en12_n en12   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12n  en12_n en12   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11p  en11_n en11   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11n  en11_n en11   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10p  en10_n en10   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10n  en10_n en10   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9p   en9_n  en9    VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9n   en9_n  en9    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8p   en8_n  en8    VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8n   en8_n  en8    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switches, equal to the TAP switches so the two sides inject alike
xh12   cff12  en12_n hold   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh11   cff11  en11_n hold   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh10   cff10  en10_n hold   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh9    cff9   en9_n  hold   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh8    cff8   en8_n  hold   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Hold buffer
* ------------------------------------------------------------------------------
* Current-mirror OTA in unity gain. The held plates (1.1 to 1.5 pF) are its only
* high-impedance node and set the dominant pole. A Miller stage is avoided because its
* compensation node must track VDDA on a fall, which slews a nA tail dry.
* Four held segments take about 35 nA at 23 mV/us, so the output mirrors are 8 to 1.
* IBN is grounded in power-down, so the buffer then draws no current.

* tail, one IBN unit (25 nA)
xbt    tail   IBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* input pair, 3.1 nA/um: gm/ID 26 at IC 0.15, L 4 um (27 C), 34 at -40 C, Vgs 0.04 to 0.12 V
xba1   sink   hold   tail   VSS    sky130_fd_pr__nfet_05v0_nvt  w=2    l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xba2   source VREF   tail   VSS    sky130_fd_pr__nfet_05v0_nvt  w=2    l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* mirror units, 12.5 nA/um: gm/ID 17.8, L 4 um (27 C), long for output resistance
xbd1   sink   sink   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xbd2   source source VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xbm1   sink_n sink   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xbn1   sink_n sink_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* output, eight 1 um fingers so that the ratio matches the w=1 units
xbo    hold   source VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbs    hold   sink_n VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8    l=4 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down parking, logic size
xbu1   sink   pd_n   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2   source pd_n   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu3   sink_n PD_H   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Native clamp for VDDA below about 1.3 V, where the buffer stops sourcing. With its gate
* on VSS it carries 38 nA/um at a plate 0.2 V below VSS (-40 C), while a TAP switch
* needs 0.7 V. Its leakage at the held 0.42 V is 1.2 nA/um at 27 C.
xbcl   hold   VSS    VSS    VSS    sky130_fd_pr__nfet_05v0_nvt  w=1    l=4 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends estro_div
