* ------------------------------------------------------------------------------
* estro_ref.spice  Trimmed two-transistor leakage reference
* ------------------------------------------------------------------------------
.subckt estro_ref VDDA VSS VREF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10
+ SEG11 SEG12 SEG13 SEG14 SEG15 VDRAIN

* ------------------------------------------------------------------------------
* Native at Vgs = 0
* ------------------------------------------------------------------------------
* The natives and their switches share one isolated p-well tied to VREF. The
* native is 11.7 um at code 8 for matching, and every finger is at least 0.45 um
* wide, as in the V0 sweep. Segment widths are from estro/reftrim.py, corrected by
* simulation to 4.80 mV a code at tt, 27 C with VDRAIN at 1.14 V.
* VDDA is not used inside the cell.

* fixed part
xnat0  VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=3.542  l=0.9   nf=7  ad=1.0272 as=1.0272 pd=11.144 ps=11.144

* trim segments, about 1.149 a code
xnat1  VDRAIN VREF src1  VREF sky130_fd_pr__nfet_05v0_nvt w=0.551  l=0.9   nf=1  ad=0.1599 as=0.1599 pd=1.683  ps=1.683
xnat2  VDRAIN VREF src2  VREF sky130_fd_pr__nfet_05v0_nvt w=0.680  l=0.9   nf=1  ad=0.1973 as=0.1973 pd=1.941  ps=1.941
xnat3  VDRAIN VREF src3  VREF sky130_fd_pr__nfet_05v0_nvt w=0.815  l=0.9   nf=1  ad=0.2364 as=0.2364 pd=2.210  ps=2.210
xnat4  VDRAIN VREF src4  VREF sky130_fd_pr__nfet_05v0_nvt w=0.965  l=0.9   nf=1  ad=0.2800 as=0.2800 pd=2.511  ps=2.511
xnat5  VDRAIN VREF src5  VREF sky130_fd_pr__nfet_05v0_nvt w=1.177  l=0.9   nf=1  ad=0.3413 as=0.3413 pd=2.934  ps=2.934
xnat6  VDRAIN VREF src6  VREF sky130_fd_pr__nfet_05v0_nvt w=1.071  l=0.9   nf=2  ad=0.3107 as=0.3107 pd=3.302  ps=3.302
xnat7  VDRAIN VREF src7  VREF sky130_fd_pr__nfet_05v0_nvt w=1.326  l=0.9   nf=2  ad=0.3846 as=0.3846 pd=3.812  ps=3.812
xnat8  VDRAIN VREF src8  VREF sky130_fd_pr__nfet_05v0_nvt w=1.589  l=0.9   nf=2  ad=0.4607 as=0.4607 pd=4.337  ps=4.337
xnat9  VDRAIN VREF src9  VREF sky130_fd_pr__nfet_05v0_nvt w=1.592  l=0.9   nf=3  ad=0.4616 as=0.4616 pd=4.923  ps=4.923
xnat10 VDRAIN VREF src10 VREF sky130_fd_pr__nfet_05v0_nvt w=1.971  l=0.9   nf=3  ad=0.5716 as=0.5716 pd=5.682  ps=5.682
xnat11 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=2.020  l=0.9   nf=4  ad=0.5859 as=0.5859 pd=6.361  ps=6.361
xnat12 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=2.535  l=0.9   nf=4  ad=0.7350 as=0.7350 pd=7.389  ps=7.389
xnat13 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=2.729  l=0.9   nf=5  ad=0.7915 as=0.7915 pd=8.359  ps=8.359
xnat14 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=2.932  l=0.9   nf=6  ad=0.8503 as=0.8503 pd=9.344  ps=9.344
xnat15 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=3.171  l=0.9   nf=7  ad=0.9196 as=0.9196 pd=10.402 ps=10.402

* Segment switches take their gates from VCORE logic. Each is four times its
* segment's width, which keeps the drop's effect on VREF under 0.3 mV at ff,
* 85 C, the worst corner; the body at VREF removes the body effect.
xsw1   src1   SEG1  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.205  l=0.5   nf=1  ad=0.6395 as=0.6395 pd=4.990  ps=4.990
xsw2   src2   SEG2  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.721  l=0.5   nf=1  ad=0.7892 as=0.7892 pd=6.023  ps=6.023
xsw3   src3   SEG3  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.260  l=0.5   nf=1  ad=0.9455 as=0.9455 pd=7.101  ps=7.101
xsw4   src4   SEG4  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.862  l=0.5   nf=1  ad=1.1199 as=1.1199 pd=8.304  ps=8.304
xsw5   src5   SEG5  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=4.708  l=0.5   nf=2  ad=1.3653 as=1.3653 pd=10.576 ps=10.576
xsw6   src6   SEG6  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=4.285  l=0.5   nf=2  ad=1.2426 as=1.2426 pd=9.730  ps=9.730
xsw7   src7   SEG7  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=5.305  l=0.5   nf=2  ad=1.5384 as=1.5384 pd=11.770 ps=11.770
xsw8   src8   SEG8  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=6.355  l=0.5   nf=2  ad=1.8429 as=1.8429 pd=13.870 ps=13.870
xsw9   src9   SEG9  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=6.367  l=0.5   nf=2  ad=1.8463 as=1.8463 pd=13.893 ps=13.893
xsw10  src10  SEG10 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=7.884  l=0.5   nf=2  ad=2.2864 as=2.2864 pd=16.929 ps=16.929
xsw11  src11  SEG11 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=8.081  l=0.5   nf=3  ad=2.3436 as=2.3436 pd=17.903 ps=17.903
xsw12  src12  SEG12 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=10.138 l=0.5   nf=3  ad=2.9400 as=2.9400 pd=22.016 ps=22.016
xsw13  src13  SEG13 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=10.917 l=0.5   nf=3  ad=3.1660 as=3.1660 pd=23.575 ps=23.575
xsw14  src14  SEG14 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=11.728 l=0.5   nf=3  ad=3.4011 as=3.4011 pd=25.196 ps=25.196
xsw15  src15  SEG15 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=12.684 l=0.5   nf=4  ad=3.6783 as=3.6783 pd=27.688 ps=27.688

* ------------------------------------------------------------------------------
* Diode
* ------------------------------------------------------------------------------
* Fingers of 0.45 um raise the diode threshold, which lifts V0. The width sets
* VREF to 0.480 V at tt, 27 C, code 8.
xdio   VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=19.8 l=0.15 nf=44 ad=5.742 as=5.742 pd=65.12 ps=65.12

* ------------------------------------------------------------------------------
* Isolated p-well junctions
* ------------------------------------------------------------------------------
* Drawn estimate: the natives and switches in a p-well of 30 x 16 um, inside a
* deep n-well of 36 x 22 um. The deep n-well and its ring sit at VDRAIN, never at
* VDDA, so a fall of VDDA does not pull charge out of VREF.
* The kit's pw2dn card divides a series resistance of 9e-10 ohm by an area in
* square micrometres, which leaves picoohms between the p-well and its junction.
* At 0.48 V a double cannot resolve that drop, and VREF collapses to a few mV.
* The card below is the same junction without the series resistance, as in the
* kit's own no-resistor variant of pw2dn.
xps2dn VSS    VDRAIN sky130_fd_pr__model__parasitic__diode_ps2dn area=792 perim=116
dpw2dn VREF   VDRAIN pw2dn_junction area=480 pj=92

.model pw2dn_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik={2.08e-9/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30

.ends estro_ref
