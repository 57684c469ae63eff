* ------------------------------------------------------------------------------
* estro_ref.spice  Trimmed two-transistor leakage reference
* ------------------------------------------------------------------------------
.subckt estro_ref VDDA VSS VREF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10
+ SEG11 SEG12 SEG13 SEG14 SEG15 VDRAIN

* ------------------------------------------------------------------------------
* Native at Vgs = 0
* ------------------------------------------------------------------------------
* The natives and their switches share one isolated p-well tied to VREF. The
* native is 12.0 um at code 8 for matching, and every finger is at least 0.45 um
* wide, as in the V0 sweep. Every native and switch line below is written by
* estro/reftrim.py, which corrects the widths by simulation to 4.40 mV a code at
* tt, 27 C with VDRAIN at 1.14 V.
* VDDA is not used inside the cell.
* Every device is written one finger to an instance, as it is drawn and
* extracted: the kit's corner and mismatch shifts follow the width and length of
* an instance, so a device written with nf above 1 would simulate another ss, ff
* and mismatch result than its fingers as drawn.

* fixed part
xnat0_1   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_2   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_3   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_4   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_5   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_6   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596
xnat0_7   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5078  l=0.9   nf=1  ad=0.1473  as=0.1473  pd=1.596  ps=1.596

* trim segments, about 1.15 a code
xnat1_1   VDRAIN  VREF   src1   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5553  l=0.9   nf=1  ad=0.1610  as=0.1610  pd=1.691  ps=1.691
xnat2_1   VDRAIN  VREF   src2   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6826  l=0.9   nf=1  ad=0.1980  as=0.1980  pd=1.945  ps=1.945
xnat3_1   VDRAIN  VREF   src3   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.8162  l=0.9   nf=1  ad=0.2367  as=0.2367  pd=2.212  ps=2.212
xnat4_1   VDRAIN  VREF   src4   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.9639  l=0.9   nf=1  ad=0.2795  as=0.2795  pd=2.508  ps=2.508
xnat5_1   VDRAIN  VREF   src5   VREF  sky130_fd_pr__nfet_05v0_nvt   w=1.1700  l=0.9   nf=1  ad=0.3393  as=0.3393  pd=2.920  ps=2.920
xnat6_1   VDRAIN  VREF   src6   VREF  sky130_fd_pr__nfet_05v0_nvt   w=1.4011  l=0.9   nf=1  ad=0.4063  as=0.4063  pd=3.382  ps=3.382
xnat7_1   VDRAIN  VREF   src7   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6536  l=0.9   nf=1  ad=0.1895  as=0.1895  pd=1.887  ps=1.887
xnat7_2   VDRAIN  VREF   src7   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6536  l=0.9   nf=1  ad=0.1895  as=0.1895  pd=1.887  ps=1.887
xnat8_1   VDRAIN  VREF   src8   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7796  l=0.9   nf=1  ad=0.2261  as=0.2261  pd=2.139  ps=2.139
xnat8_2   VDRAIN  VREF   src8   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7796  l=0.9   nf=1  ad=0.2261  as=0.2261  pd=2.139  ps=2.139
xnat9_1   VDRAIN  VREF   src9   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.9173  l=0.9   nf=1  ad=0.2660  as=0.2660  pd=2.415  ps=2.415
xnat9_2   VDRAIN  VREF   src9   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.9173  l=0.9   nf=1  ad=0.2660  as=0.2660  pd=2.415  ps=2.415
xnat10_1  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6346  l=0.9   nf=1  ad=0.1840  as=0.1840  pd=1.849  ps=1.849
xnat10_2  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6346  l=0.9   nf=1  ad=0.1840  as=0.1840  pd=1.849  ps=1.849
xnat10_3  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6346  l=0.9   nf=1  ad=0.1840  as=0.1840  pd=1.849  ps=1.849
xnat11_1  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7559  l=0.9   nf=1  ad=0.2192  as=0.2192  pd=2.092  ps=2.092
xnat11_2  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7559  l=0.9   nf=1  ad=0.2192  as=0.2192  pd=2.092  ps=2.092
xnat11_3  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7559  l=0.9   nf=1  ad=0.2192  as=0.2192  pd=2.092  ps=2.092
xnat12_1  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6005  l=0.9   nf=1  ad=0.1742  as=0.1742  pd=1.781  ps=1.781
xnat12_2  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6005  l=0.9   nf=1  ad=0.1742  as=0.1742  pd=1.781  ps=1.781
xnat12_3  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6005  l=0.9   nf=1  ad=0.1742  as=0.1742  pd=1.781  ps=1.781
xnat12_4  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6005  l=0.9   nf=1  ad=0.1742  as=0.1742  pd=1.781  ps=1.781
xnat13_1  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7176  l=0.9   nf=1  ad=0.2081  as=0.2081  pd=2.015  ps=2.015
xnat13_2  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7176  l=0.9   nf=1  ad=0.2081  as=0.2081  pd=2.015  ps=2.015
xnat13_3  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7176  l=0.9   nf=1  ad=0.2081  as=0.2081  pd=2.015  ps=2.015
xnat13_4  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7176  l=0.9   nf=1  ad=0.2081  as=0.2081  pd=2.015  ps=2.015
xnat14_1  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6224  l=0.9   nf=1  ad=0.1805  as=0.1805  pd=1.825  ps=1.825
xnat14_2  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6224  l=0.9   nf=1  ad=0.1805  as=0.1805  pd=1.825  ps=1.825
xnat14_3  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6224  l=0.9   nf=1  ad=0.1805  as=0.1805  pd=1.825  ps=1.825
xnat14_4  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6224  l=0.9   nf=1  ad=0.1805  as=0.1805  pd=1.825  ps=1.825
xnat14_5  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6224  l=0.9   nf=1  ad=0.1805  as=0.1805  pd=1.825  ps=1.825
xnat15_1  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710
xnat15_2  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710
xnat15_3  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710
xnat15_4  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710
xnat15_5  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710
xnat15_6  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5648  l=0.9   nf=1  ad=0.1638  as=0.1638  pd=1.710  ps=1.710

* Segment switches take their gates from VCORE logic. Each is four times its
* segment's width, which keeps the drop's effect on VREF under 0.6 mV at ss,
* -40 C, the worst corner; the body at VREF removes the body effect.
xsw1_1    src1    SEG1   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.2212  l=0.5   nf=1  ad=0.6441  as=0.6441  pd=5.022  ps=5.022
xsw2_1    src2    SEG2   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.7305  l=0.5   nf=1  ad=0.7919  as=0.7919  pd=6.041  ps=6.041
xsw3_1    src3    SEG3   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.2646  l=0.5   nf=1  ad=0.9467  as=0.9467  pd=7.109  ps=7.109
xsw4_1    src4    SEG4   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8557  l=0.5   nf=1  ad=1.1181  as=1.1181  pd=8.291  ps=8.291
xsw5_1    src5    SEG5   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.3400  l=0.5   nf=1  ad=0.6786  as=0.6786  pd=5.260  ps=5.260
xsw5_2    src5    SEG5   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.3400  l=0.5   nf=1  ad=0.6786  as=0.6786  pd=5.260  ps=5.260
xsw6_1    src6    SEG6   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.8022  l=0.5   nf=1  ad=0.8126  as=0.8126  pd=6.184  ps=6.184
xsw6_2    src6    SEG6   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.8022  l=0.5   nf=1  ad=0.8126  as=0.8126  pd=6.184  ps=6.184
xsw7_1    src7    SEG7   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.6144  l=0.5   nf=1  ad=0.7582  as=0.7582  pd=5.809  ps=5.809
xsw7_2    src7    SEG7   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.6144  l=0.5   nf=1  ad=0.7582  as=0.7582  pd=5.809  ps=5.809
xsw8_1    src8    SEG8   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1182  l=0.5   nf=1  ad=0.9043  as=0.9043  pd=6.816  ps=6.816
xsw8_2    src8    SEG8   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1182  l=0.5   nf=1  ad=0.9043  as=0.9043  pd=6.816  ps=6.816
xsw9_1    src9    SEG9   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6691  l=0.5   nf=1  ad=1.0640  as=1.0640  pd=7.918  ps=7.918
xsw9_2    src9    SEG9   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6691  l=0.5   nf=1  ad=1.0640  as=1.0640  pd=7.918  ps=7.918
xsw10_1   src10   SEG10  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8075  l=0.5   nf=1  ad=1.1042  as=1.1042  pd=8.195  ps=8.195
xsw10_2   src10   SEG10  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8075  l=0.5   nf=1  ad=1.1042  as=1.1042  pd=8.195  ps=8.195
xsw11_1   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0236  l=0.5   nf=1  ad=0.8768  as=0.8768  pd=6.627  ps=6.627
xsw11_2   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0236  l=0.5   nf=1  ad=0.8768  as=0.8768  pd=6.627  ps=6.627
xsw11_3   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0236  l=0.5   nf=1  ad=0.8768  as=0.8768  pd=6.627  ps=6.627
xsw12_1   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.2028  l=0.5   nf=1  ad=0.9288  as=0.9288  pd=6.986  ps=6.986
xsw12_2   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.2028  l=0.5   nf=1  ad=0.9288  as=0.9288  pd=6.986  ps=6.986
xsw12_3   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.2028  l=0.5   nf=1  ad=0.9288  as=0.9288  pd=6.986  ps=6.986
xsw13_1   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8272  l=0.5   nf=1  ad=1.1099  as=1.1099  pd=8.234  ps=8.234
xsw13_2   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8272  l=0.5   nf=1  ad=1.1099  as=1.1099  pd=8.234  ps=8.234
xsw13_3   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8272  l=0.5   nf=1  ad=1.1099  as=1.1099  pd=8.234  ps=8.234
xsw14_1   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1119  l=0.5   nf=1  ad=0.9024  as=0.9024  pd=6.804  ps=6.804
xsw14_2   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1119  l=0.5   nf=1  ad=0.9024  as=0.9024  pd=6.804  ps=6.804
xsw14_3   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1119  l=0.5   nf=1  ad=0.9024  as=0.9024  pd=6.804  ps=6.804
xsw14_4   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.1119  l=0.5   nf=1  ad=0.9024  as=0.9024  pd=6.804  ps=6.804
xsw15_1   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3888  l=0.5   nf=1  ad=0.9828  as=0.9828  pd=7.358  ps=7.358
xsw15_2   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3888  l=0.5   nf=1  ad=0.9828  as=0.9828  pd=7.358  ps=7.358
xsw15_3   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3888  l=0.5   nf=1  ad=0.9828  as=0.9828  pd=7.358  ps=7.358
xsw15_4   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3888  l=0.5   nf=1  ad=0.9828  as=0.9828  pd=7.358  ps=7.358

* ------------------------------------------------------------------------------
* Diode
* ------------------------------------------------------------------------------
* Fingers of 1.0/0.18 um put the zero-TC point of VREF near 0.48 V and keep the
* ss and ff shifts within 1.5 mV at 27 C. Narrower or shorter fingers mismatch
* so widely that the sum of their currents lowers VREF by 30 mV on average; 19
* fingers set VREF to 0.480 V at tt, 27 C, code 8.
xdio_1    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_2    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_3    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_4    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_5    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_6    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_7    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_8    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_9    VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_10   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_11   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_12   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_13   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_14   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_15   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_16   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_17   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_18   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580
xdio_19   VREF    VREF   VSS    VSS   sky130_fd_pr__nfet_01v8       w=1.0000  l=0.18  nf=1  ad=0.2900  as=0.2900  pd=2.580  ps=2.580

.ends estro_ref
