* ------------------------------------------------------------------------------
* estro_comp.spice  Native-input hysteresis comparator with gated output
* ------------------------------------------------------------------------------
* Current densities quoted below are from DC sweeps of single kit devices
* (combined models, tt, 27 C). IBN carries one 25 nA unit per 2/4 NMOS.
* Every device is written one finger to an instance, as it will be drawn: the
* kit's corner shifts follow an instance's width, not its finger's.
* Junction areas are a device's estimate shared evenly over its fingers.

.subckt estro_comp VDDA VSS INP INN IBN PD_H BIAS_OK DEC_H

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Tail: twelve units, 300 nA
Xtail_1 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_2 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_3 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_4 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_5 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_6 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_7 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_8 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_9 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_10 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_11 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483
Xtail_12 tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0483 ps=4.0483

* Native pair 20/2 at 7.5 nA/um, weak inversion (gm/ID 28, n = 1.35),
* sized for offset
Xinp_1 d1   INP  tail VSS  sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xinp_2 d1   INP  tail VSS  sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xinn_1 d2   INN  tail VSS  sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xinn_2 d2   INN  tail VSS  sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* Native cascodes on IBN hold the pair's drains near 0.6 V. Without them the
* load swing kicks INN through Cgd, which from a 1 Mohm reference cut the
* hysteresis and slowed the flip.
Xcs1  n1   IBN  d1   VSS  sky130_fd_pr__nfet_05v0_nvt  w=4   l=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
Xcs2  n2   IBN  d2   VSS  sky130_fd_pr__nfet_05v0_nvt  w=4   l=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* Diode loads, 7 fingers of 0.6 um, L = 4 um for matching
Xld1_1 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_2 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_3 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_4 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_5 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_6 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld1_7 n1   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_1 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_2 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_3 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_4 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_5 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_6 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829
Xld2_7 n2   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.2829 ps=1.2829

* Cross-coupled loads at 5/7 of the diodes: a gain of 1/(1 - 5/7) = 3.5 with
* no latch. Hysteresis from a ratio near 1 (8/7) spread from 1 to 27 mV
* over mismatch samples, so it comes from the switched sinks below instead.
Xcc1_1 n1   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc1_2 n1   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc1_3 n1   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc1_4 n1   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc1_5 n1   n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc2_1 n2   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc2_2 n2   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc2_3 n2   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc2_4 n2   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316
Xcc2_5 n2   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.316 ps=1.316

* Hysteresis: 19 nA (1.5/2 of a unit) added to the winning side, so the input
* must cross back by 2 n Vt (19/300), about 4.5 mV, to flip. PTAT like n Vt.
Xhs1  h1   IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=4 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xhw1  d1   dec  h1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhs2  h2   IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=4 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xhw2  d2   dec_n h2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Copies of the diode currents at 2/7, compared through an NMOS mirror.
* y is high while INP < INN.
Xm8_1 m8   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.49 ps=1.49
Xm8_2 m8   n1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.49 ps=1.49
Xm9_1 y    n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.49 ps=1.49
Xm9_2 y    n2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.49 ps=1.49
Xm10  m8   m8   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xm11  y    m8   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Hold y high (decision low) until BIAS_OK. BIAS_OK is low in power-down too,
* so y never floats at mid-rail while the stage is unbiased. Holding y low
* instead let DEC_H pulse when BIAS_OK rose ahead of IBN.
Xyr   y    BIAS_OK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output logic: DEC_H = PD_H or (decision and BIAS_OK)
* ------------------------------------------------------------------------------
* Decision
Xdp   dec  y    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
Xdn   dec  y    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp2  dec_n dec VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
Xdn2  dec_n dec VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI21
Xa1   z    PD_H    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2   z    dec     za   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3   za   BIAS_OK VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4   zb   PD_H    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
Xa5   z    dec     zb   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
Xa6   z    BIAS_OK zb   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* Output driver
Xop   DEC_H z   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
Xon   DEC_H z   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends estro_comp
