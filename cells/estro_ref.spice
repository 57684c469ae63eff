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
* Every device is written one finger to an instance, as it is drawn and
* extracted: the kit's corner shifts follow the width of an instance, so a
* device written as w=19.8 nf=44 took the shift of a 19.8 um device, while each
* of its 0.45 um fingers shifts three times as far at ss and ff. Junction areas
* are the device's estimate shared evenly over its fingers.

* fixed part
xnat0_1 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_2 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_3 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_4 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_5 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_6 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592
xnat0_7 VDRAIN VREF VREF  VREF sky130_fd_pr__nfet_05v0_nvt w=0.506 l=0.9 nf=1 ad=0.1467 as=0.1467 pd=1.592 ps=1.592

* trim segments, about 1.149 a code
xnat1  VDRAIN VREF src1  VREF sky130_fd_pr__nfet_05v0_nvt w=0.551  l=0.9   nf=1  ad=0.1599 as=0.1599 pd=1.683  ps=1.683
xnat2  VDRAIN VREF src2  VREF sky130_fd_pr__nfet_05v0_nvt w=0.680  l=0.9   nf=1  ad=0.1973 as=0.1973 pd=1.941  ps=1.941
xnat3  VDRAIN VREF src3  VREF sky130_fd_pr__nfet_05v0_nvt w=0.815  l=0.9   nf=1  ad=0.2364 as=0.2364 pd=2.210  ps=2.210
xnat4  VDRAIN VREF src4  VREF sky130_fd_pr__nfet_05v0_nvt w=0.965  l=0.9   nf=1  ad=0.2800 as=0.2800 pd=2.511  ps=2.511
xnat5  VDRAIN VREF src5  VREF sky130_fd_pr__nfet_05v0_nvt w=1.177  l=0.9   nf=1  ad=0.3413 as=0.3413 pd=2.934  ps=2.934
xnat6_1 VDRAIN VREF src6  VREF sky130_fd_pr__nfet_05v0_nvt w=0.5355 l=0.9 nf=1 ad=0.1553 as=0.1553 pd=1.651 ps=1.651
xnat6_2 VDRAIN VREF src6  VREF sky130_fd_pr__nfet_05v0_nvt w=0.5355 l=0.9 nf=1 ad=0.1553 as=0.1553 pd=1.651 ps=1.651
xnat7_1 VDRAIN VREF src7  VREF sky130_fd_pr__nfet_05v0_nvt w=0.663 l=0.9 nf=1 ad=0.1923 as=0.1923 pd=1.906 ps=1.906
xnat7_2 VDRAIN VREF src7  VREF sky130_fd_pr__nfet_05v0_nvt w=0.663 l=0.9 nf=1 ad=0.1923 as=0.1923 pd=1.906 ps=1.906
xnat8_1 VDRAIN VREF src8  VREF sky130_fd_pr__nfet_05v0_nvt w=0.7945 l=0.9 nf=1 ad=0.2303 as=0.2303 pd=2.1685 ps=2.1685
xnat8_2 VDRAIN VREF src8  VREF sky130_fd_pr__nfet_05v0_nvt w=0.7945 l=0.9 nf=1 ad=0.2303 as=0.2303 pd=2.1685 ps=2.1685
xnat9_1 VDRAIN VREF src9  VREF sky130_fd_pr__nfet_05v0_nvt w=0.5307 l=0.9 nf=1 ad=0.1539 as=0.1539 pd=1.641 ps=1.641
xnat9_2 VDRAIN VREF src9  VREF sky130_fd_pr__nfet_05v0_nvt w=0.5307 l=0.9 nf=1 ad=0.1539 as=0.1539 pd=1.641 ps=1.641
xnat9_3 VDRAIN VREF src9  VREF sky130_fd_pr__nfet_05v0_nvt w=0.5307 l=0.9 nf=1 ad=0.1539 as=0.1539 pd=1.641 ps=1.641
xnat10_1 VDRAIN VREF src10 VREF sky130_fd_pr__nfet_05v0_nvt w=0.657 l=0.9 nf=1 ad=0.1905 as=0.1905 pd=1.894 ps=1.894
xnat10_2 VDRAIN VREF src10 VREF sky130_fd_pr__nfet_05v0_nvt w=0.657 l=0.9 nf=1 ad=0.1905 as=0.1905 pd=1.894 ps=1.894
xnat10_3 VDRAIN VREF src10 VREF sky130_fd_pr__nfet_05v0_nvt w=0.657 l=0.9 nf=1 ad=0.1905 as=0.1905 pd=1.894 ps=1.894
xnat11_1 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=0.505 l=0.9 nf=1 ad=0.1465 as=0.1465 pd=1.5902 ps=1.5902
xnat11_2 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=0.505 l=0.9 nf=1 ad=0.1465 as=0.1465 pd=1.5902 ps=1.5902
xnat11_3 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=0.505 l=0.9 nf=1 ad=0.1465 as=0.1465 pd=1.5902 ps=1.5902
xnat11_4 VDRAIN VREF src11 VREF sky130_fd_pr__nfet_05v0_nvt w=0.505 l=0.9 nf=1 ad=0.1465 as=0.1465 pd=1.5902 ps=1.5902
xnat12_1 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=0.6338 l=0.9 nf=1 ad=0.1837 as=0.1837 pd=1.8473 ps=1.8473
xnat12_2 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=0.6338 l=0.9 nf=1 ad=0.1837 as=0.1837 pd=1.8473 ps=1.8473
xnat12_3 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=0.6338 l=0.9 nf=1 ad=0.1837 as=0.1837 pd=1.8473 ps=1.8473
xnat12_4 VDRAIN VREF src12 VREF sky130_fd_pr__nfet_05v0_nvt w=0.6338 l=0.9 nf=1 ad=0.1837 as=0.1837 pd=1.8473 ps=1.8473
xnat13_1 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=0.5458 l=0.9 nf=1 ad=0.1583 as=0.1583 pd=1.6718 ps=1.6718
xnat13_2 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=0.5458 l=0.9 nf=1 ad=0.1583 as=0.1583 pd=1.6718 ps=1.6718
xnat13_3 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=0.5458 l=0.9 nf=1 ad=0.1583 as=0.1583 pd=1.6718 ps=1.6718
xnat13_4 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=0.5458 l=0.9 nf=1 ad=0.1583 as=0.1583 pd=1.6718 ps=1.6718
xnat13_5 VDRAIN VREF src13 VREF sky130_fd_pr__nfet_05v0_nvt w=0.5458 l=0.9 nf=1 ad=0.1583 as=0.1583 pd=1.6718 ps=1.6718
xnat14_1 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat14_2 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat14_3 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat14_4 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat14_5 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat14_6 VDRAIN VREF src14 VREF sky130_fd_pr__nfet_05v0_nvt w=0.4887 l=0.9 nf=1 ad=0.1417 as=0.1417 pd=1.5573 ps=1.5573
xnat15_1 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_2 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_3 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_4 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_5 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_6 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486
xnat15_7 VDRAIN VREF src15 VREF sky130_fd_pr__nfet_05v0_nvt w=0.453 l=0.9 nf=1 ad=0.1314 as=0.1314 pd=1.486 ps=1.486

* Segment switches take their gates from VCORE logic. Each is four times its
* segment's width, which keeps the drop's effect on VREF under 0.3 mV at ff,
* 85 C, the worst corner; the body at VREF removes the body effect.
xsw1   src1   SEG1  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.205  l=0.5   nf=1  ad=0.6395 as=0.6395 pd=4.990  ps=4.990
xsw2   src2   SEG2  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.721  l=0.5   nf=1  ad=0.7892 as=0.7892 pd=6.023  ps=6.023
xsw3   src3   SEG3  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.260  l=0.5   nf=1  ad=0.9455 as=0.9455 pd=7.101  ps=7.101
xsw4   src4   SEG4  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.862  l=0.5   nf=1  ad=1.1199 as=1.1199 pd=8.304  ps=8.304
xsw5_1 src5   SEG5  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.354 l=0.5 nf=1 ad=0.6826 as=0.6826 pd=5.288 ps=5.288
xsw5_2 src5   SEG5  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.354 l=0.5 nf=1 ad=0.6826 as=0.6826 pd=5.288 ps=5.288
xsw6_1 src6   SEG6  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.1425 l=0.5 nf=1 ad=0.6213 as=0.6213 pd=4.865 ps=4.865
xsw6_2 src6   SEG6  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.1425 l=0.5 nf=1 ad=0.6213 as=0.6213 pd=4.865 ps=4.865
xsw7_1 src7   SEG7  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.6525 l=0.5 nf=1 ad=0.7692 as=0.7692 pd=5.885 ps=5.885
xsw7_2 src7   SEG7  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.6525 l=0.5 nf=1 ad=0.7692 as=0.7692 pd=5.885 ps=5.885
xsw8_1 src8   SEG8  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.1775 l=0.5 nf=1 ad=0.9214 as=0.9214 pd=6.935 ps=6.935
xsw8_2 src8   SEG8  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.1775 l=0.5 nf=1 ad=0.9214 as=0.9214 pd=6.935 ps=6.935
xsw9_1 src9   SEG9  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.1835 l=0.5 nf=1 ad=0.9232 as=0.9232 pd=6.9465 ps=6.9465
xsw9_2 src9   SEG9  VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.1835 l=0.5 nf=1 ad=0.9232 as=0.9232 pd=6.9465 ps=6.9465
xsw10_1 src10  SEG10 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.942 l=0.5 nf=1 ad=1.1432 as=1.1432 pd=8.4645 ps=8.4645
xsw10_2 src10  SEG10 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.942 l=0.5 nf=1 ad=1.1432 as=1.1432 pd=8.4645 ps=8.4645
xsw11_1 src11  SEG11 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.6937 l=0.5 nf=1 ad=0.7812 as=0.7812 pd=5.9677 ps=5.9677
xsw11_2 src11  SEG11 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.6937 l=0.5 nf=1 ad=0.7812 as=0.7812 pd=5.9677 ps=5.9677
xsw11_3 src11  SEG11 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=2.6937 l=0.5 nf=1 ad=0.7812 as=0.7812 pd=5.9677 ps=5.9677
xsw12_1 src12  SEG12 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.3793 l=0.5 nf=1 ad=0.98 as=0.98 pd=7.3387 ps=7.3387
xsw12_2 src12  SEG12 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.3793 l=0.5 nf=1 ad=0.98 as=0.98 pd=7.3387 ps=7.3387
xsw12_3 src12  SEG12 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.3793 l=0.5 nf=1 ad=0.98 as=0.98 pd=7.3387 ps=7.3387
xsw13_1 src13  SEG13 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.639 l=0.5 nf=1 ad=1.0553 as=1.0553 pd=7.8583 ps=7.8583
xsw13_2 src13  SEG13 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.639 l=0.5 nf=1 ad=1.0553 as=1.0553 pd=7.8583 ps=7.8583
xsw13_3 src13  SEG13 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.639 l=0.5 nf=1 ad=1.0553 as=1.0553 pd=7.8583 ps=7.8583
xsw14_1 src14  SEG14 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.9093 l=0.5 nf=1 ad=1.1337 as=1.1337 pd=8.3987 ps=8.3987
xsw14_2 src14  SEG14 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.9093 l=0.5 nf=1 ad=1.1337 as=1.1337 pd=8.3987 ps=8.3987
xsw14_3 src14  SEG14 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.9093 l=0.5 nf=1 ad=1.1337 as=1.1337 pd=8.3987 ps=8.3987
xsw15_1 src15  SEG15 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.171 l=0.5 nf=1 ad=0.9196 as=0.9196 pd=6.922 ps=6.922
xsw15_2 src15  SEG15 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.171 l=0.5 nf=1 ad=0.9196 as=0.9196 pd=6.922 ps=6.922
xsw15_3 src15  SEG15 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.171 l=0.5 nf=1 ad=0.9196 as=0.9196 pd=6.922 ps=6.922
xsw15_4 src15  SEG15 VREF  VREF sky130_fd_pr__nfet_g5v0d10v5 w=3.171 l=0.5 nf=1 ad=0.9196 as=0.9196 pd=6.922 ps=6.922

* ------------------------------------------------------------------------------
* Diode
* ------------------------------------------------------------------------------
* Fingers of 0.45 um raise the diode threshold, which lifts V0. Their count
* (44) sets VREF to 0.480 V at tt, 27 C, code 8.
xdio_1 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_2 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_3 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_4 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_5 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_6 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_7 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_8 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_9 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_10 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_11 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_12 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_13 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_14 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_15 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_16 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_17 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_18 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_19 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_20 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_21 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_22 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_23 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_24 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_25 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_26 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_27 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_28 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_29 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_30 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_31 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_32 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_33 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_34 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_35 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_36 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_37 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_38 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_39 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_40 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_41 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_42 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_43 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xdio_44 VREF   VREF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

.ends estro_ref
