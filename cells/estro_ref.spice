* ------------------------------------------------------------------------------
* estro_ref.spice  Trimmed two-transistor leakage reference
* ------------------------------------------------------------------------------
.subckt estro_ref VDDA VSS VREF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10
+ SEG11 SEG12 SEG13 SEG14 SEG15 VDRAIN

* ------------------------------------------------------------------------------
* Native at Vgs = 0
* ------------------------------------------------------------------------------
* Every native sits in one isolated p-well tied to VREF. L = 8 lifts the zero-TC voltage
* to 0.429 V at tt (V0 sweep) and keeps the drain sensitivity low. Each segment is
* switched at its source, where a 5 V switch has 1.4 V of overdrive even at VDDA = 1.8 V.
* Segment widths grow by 1.128 a code, from the simulated 35 mV per unit of ln W.

* fixed part
xnat0  VDRAIN VREF src0  VREF sky130_fd_pr__nfet_05v0_nvt w=19.08 l=8 nf=4 ad=5.533 as=5.533 pd=38.74 ps=38.74
xsw0   src0   VDDA VREF  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim segments
xnat1  VDRAIN VREF src1  VREF sky130_fd_pr__nfet_05v0_nvt w=2.44  l=8 nf=1 ad=0.708 as=0.708 pd=5.46  ps=5.46
xnat2  VDRAIN VREF src2  VREF sky130_fd_pr__nfet_05v0_nvt w=2.75  l=8 nf=1 ad=0.797 as=0.797 pd=6.08  ps=6.08
xnat3  VDRAIN VREF src3  VREF sky130_fd_pr__nfet_05v0_nvt w=3.11  l=8 nf=1 ad=0.902 as=0.902 pd=6.80  ps=6.80
xnat4  VDRAIN VREF src4  VREF sky130_fd_pr__nfet_05v0_nvt w=3.51  l=8 nf=1 ad=1.018 as=1.018 pd=7.60  ps=7.60
xnat5  VDRAIN VREF src5  VREF sky130_fd_pr__nfet_05v0_nvt w=3.95  l=8 nf=1 ad=1.145 as=1.145 pd=8.48  ps=8.48
xnat6  VDRAIN VREF src6  VREF sky130_fd_pr__nfet_05v0_nvt w=4.46  l=8 nf=1 ad=1.293 as=1.293 pd=9.50  ps=9.50
xnat7  VDRAIN VREF src7  VREF sky130_fd_pr__nfet_05v0_nvt w=5.03  l=8 nf=2 ad=1.459 as=1.459 pd=10.64 ps=10.64
xnat8  VDRAIN VREF src8  VREF sky130_fd_pr__nfet_05v0_nvt w=5.67  l=8 nf=2 ad=1.644 as=1.644 pd=11.92 ps=11.92
xnat9  VDRAIN VREF src9  VREF sky130_fd_pr__nfet_05v0_nvt w=6.4   l=8 nf=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
xnat10 VDRAIN VREF src10 VREF sky130_fd_pr__nfet_05v0_nvt w=7.22  l=8 nf=2 ad=2.094 as=2.094 pd=15.02 ps=15.02
xnat11 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=8.14  l=8 nf=2 ad=2.361 as=2.361 pd=16.86 ps=16.86
xnat12 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=9.19  l=8 nf=2 ad=2.665 as=2.665 pd=18.96 ps=18.96
xnat13 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=10.36 l=8 nf=3 ad=3.004 as=3.004 pd=21.30 ps=21.30
xnat14 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=11.69 l=8 nf=3 ad=3.390 as=3.390 pd=23.96 ps=23.96
xnat15 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=13.19 l=8 nf=3 ad=3.825 as=3.825 pd=26.96 ps=26.96

* segment switches
xsw1   src1   SEG1  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2   src2   SEG2  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3   src3   SEG3  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4   src4   SEG4  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5   src5   SEG5  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6   src6   SEG6  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw7   src7   SEG7  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8   src8   SEG8  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9   src9   SEG9  VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10  src10  SEG10 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw11  src11  SEG11 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw12  src12  SEG12 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw13  src13  SEG13 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw14  src14  SEG14 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw15  src15  SEG15 VREF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Diode
* ------------------------------------------------------------------------------
* Fingers of 0.45 um raise the diode threshold, which sets V0. The width places VREF
* 9 mV under V0 at tt, so the cold drift is upward at every code a corner needs.
xdio   VREF   VREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=19.8 l=0.15 nf=44 ad=5.742 as=5.742 pd=40.18 ps=40.18

.ends estro_ref
