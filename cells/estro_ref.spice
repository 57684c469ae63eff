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
* estro/reftrim.py (make ref-trim), which corrects the widths by simulation to
* 5.60 mV a code at tt, 27 C with VDRAIN at 1.14 V. That step keeps every step at
* 27 C at 5.25 mV or more at tt, ss and ff, so codes 0 and 15 lie at least 7.5%
* below and above code 8 at each process (the specification's span of +-7.5%).
* VDDA is not used inside the cell.
* Every device is written one finger to an instance, as it is drawn and
* extracted: the kit's corner and mismatch shifts follow the width and length of
* an instance, so a device written with nf above 1 would simulate another ss, ff
* and mismatch result than its fingers as drawn.

* fixed part
xnat0_1   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5394  l=0.9   nf=1  ad=0.1564  as=0.1564  pd=1.659  ps=1.659
xnat0_2   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5394  l=0.9   nf=1  ad=0.1564  as=0.1564  pd=1.659  ps=1.659
xnat0_3   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5394  l=0.9   nf=1  ad=0.1564  as=0.1564  pd=1.659  ps=1.659
xnat0_4   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5394  l=0.9   nf=1  ad=0.1564  as=0.1564  pd=1.659  ps=1.659
xnat0_5   VDRAIN  VREF   VREF   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5394  l=0.9   nf=1  ad=0.1564  as=0.1564  pd=1.659  ps=1.659

* trim segments, about 1.19 a code
xnat1_1   VDRAIN  VREF   src1   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5182  l=0.9   nf=1  ad=0.1503  as=0.1503  pd=1.616  ps=1.616
xnat2_1   VDRAIN  VREF   src2   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6845  l=0.9   nf=1  ad=0.1985  as=0.1985  pd=1.949  ps=1.949
xnat3_1   VDRAIN  VREF   src3   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.8590  l=0.9   nf=1  ad=0.2491  as=0.2491  pd=2.298  ps=2.298
xnat4_1   VDRAIN  VREF   src4   VREF  sky130_fd_pr__nfet_05v0_nvt   w=1.0776  l=0.9   nf=1  ad=0.3125  as=0.3125  pd=2.735  ps=2.735
xnat5_1   VDRAIN  VREF   src5   VREF  sky130_fd_pr__nfet_05v0_nvt   w=1.3713  l=0.9   nf=1  ad=0.3977  as=0.3977  pd=3.323  ps=3.323
xnat6_1   VDRAIN  VREF   src6   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6739  l=0.9   nf=1  ad=0.1954  as=0.1954  pd=1.928  ps=1.928
xnat6_2   VDRAIN  VREF   src6   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6739  l=0.9   nf=1  ad=0.1954  as=0.1954  pd=1.928  ps=1.928
xnat7_1   VDRAIN  VREF   src7   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.8409  l=0.9   nf=1  ad=0.2438  as=0.2438  pd=2.262  ps=2.262
xnat7_2   VDRAIN  VREF   src7   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.8409  l=0.9   nf=1  ad=0.2438  as=0.2438  pd=2.262  ps=2.262
xnat8_1   VDRAIN  VREF   src8   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6047  l=0.9   nf=1  ad=0.1754  as=0.1754  pd=1.789  ps=1.789
xnat8_2   VDRAIN  VREF   src8   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6047  l=0.9   nf=1  ad=0.1754  as=0.1754  pd=1.789  ps=1.789
xnat8_3   VDRAIN  VREF   src8   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6047  l=0.9   nf=1  ad=0.1754  as=0.1754  pd=1.789  ps=1.789
xnat9_1   VDRAIN  VREF   src9   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7613  l=0.9   nf=1  ad=0.2208  as=0.2208  pd=2.103  ps=2.103
xnat9_2   VDRAIN  VREF   src9   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7613  l=0.9   nf=1  ad=0.2208  as=0.2208  pd=2.103  ps=2.103
xnat9_3   VDRAIN  VREF   src9   VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.7613  l=0.9   nf=1  ad=0.2208  as=0.2208  pd=2.103  ps=2.103
xnat10_1  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6398  l=0.9   nf=1  ad=0.1855  as=0.1855  pd=1.860  ps=1.860
xnat10_2  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6398  l=0.9   nf=1  ad=0.1855  as=0.1855  pd=1.860  ps=1.860
xnat10_3  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6398  l=0.9   nf=1  ad=0.1855  as=0.1855  pd=1.860  ps=1.860
xnat10_4  VDRAIN  VREF   src10  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6398  l=0.9   nf=1  ad=0.1855  as=0.1855  pd=1.860  ps=1.860
xnat11_1  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5804  l=0.9   nf=1  ad=0.1683  as=0.1683  pd=1.741  ps=1.741
xnat11_2  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5804  l=0.9   nf=1  ad=0.1683  as=0.1683  pd=1.741  ps=1.741
xnat11_3  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5804  l=0.9   nf=1  ad=0.1683  as=0.1683  pd=1.741  ps=1.741
xnat11_4  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5804  l=0.9   nf=1  ad=0.1683  as=0.1683  pd=1.741  ps=1.741
xnat11_5  VDRAIN  VREF   src11  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5804  l=0.9   nf=1  ad=0.1683  as=0.1683  pd=1.741  ps=1.741
xnat12_1  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat12_2  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat12_3  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat12_4  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat12_5  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat12_6  VDRAIN  VREF   src12  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5568  l=0.9   nf=1  ad=0.1615  as=0.1615  pd=1.694  ps=1.694
xnat13_1  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_2  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_3  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_4  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_5  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_6  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat13_7  VDRAIN  VREF   src13  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5586  l=0.9   nf=1  ad=0.1620  as=0.1620  pd=1.697  ps=1.697
xnat14_1  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_2  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_3  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_4  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_5  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_6  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_7  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat14_8  VDRAIN  VREF   src14  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.5782  l=0.9   nf=1  ad=0.1677  as=0.1677  pd=1.736  ps=1.736
xnat15_1  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_2  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_3  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_4  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_5  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_6  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_7  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_8  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800
xnat15_9  VDRAIN  VREF   src15  VREF  sky130_fd_pr__nfet_05v0_nvt   w=0.6102  l=0.9   nf=1  ad=0.1770  as=0.1770  pd=1.800  ps=1.800

* Segment switches take their gates from VCORE logic. Each is four times its
* segment's width, which keeps the drop's effect on VREF under 1.0 mV at ss,
* -40 C, the worst corner; the body at VREF removes the body effect.
xsw1_1    src1    SEG1   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.0727  l=0.5   nf=1  ad=0.6011  as=0.6011  pd=4.725  ps=4.725
xsw2_1    src2    SEG2   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.7380  l=0.5   nf=1  ad=0.7940  as=0.7940  pd=6.056  ps=6.056
xsw3_1    src3    SEG3   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.4358  l=0.5   nf=1  ad=0.9964  as=0.9964  pd=7.452  ps=7.452
xsw4_1    src4    SEG4   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.1551  l=0.5   nf=1  ad=0.6250  as=0.6250  pd=4.890  ps=4.890
xsw4_2    src4    SEG4   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.1551  l=0.5   nf=1  ad=0.6250  as=0.6250  pd=4.890  ps=4.890
xsw5_1    src5    SEG5   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.7426  l=0.5   nf=1  ad=0.7953  as=0.7953  pd=6.065  ps=6.065
xsw5_2    src5    SEG5   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.7426  l=0.5   nf=1  ad=0.7953  as=0.7953  pd=6.065  ps=6.065
xsw6_1    src6    SEG6   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.6957  l=0.5   nf=1  ad=0.7818  as=0.7818  pd=5.971  ps=5.971
xsw6_2    src6    SEG6   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=2.6957  l=0.5   nf=1  ad=0.7818  as=0.7818  pd=5.971  ps=5.971
xsw7_1    src7    SEG7   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3634  l=0.5   nf=1  ad=0.9754  as=0.9754  pd=7.307  ps=7.307
xsw7_2    src7    SEG7   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3634  l=0.5   nf=1  ad=0.9754  as=0.9754  pd=7.307  ps=7.307
xsw8_1    src8    SEG8   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6285  l=0.5   nf=1  ad=1.0523  as=1.0523  pd=7.837  ps=7.837
xsw8_2    src8    SEG8   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6285  l=0.5   nf=1  ad=1.0523  as=1.0523  pd=7.837  ps=7.837
xsw9_1    src9    SEG9   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0453  l=0.5   nf=1  ad=0.8831  as=0.8831  pd=6.671  ps=6.671
xsw9_2    src9    SEG9   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0453  l=0.5   nf=1  ad=0.8831  as=0.8831  pd=6.671  ps=6.671
xsw9_3    src9    SEG9   VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.0453  l=0.5   nf=1  ad=0.8831  as=0.8831  pd=6.671  ps=6.671
xsw10_1   src10   SEG10  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.4123  l=0.5   nf=1  ad=0.9896  as=0.9896  pd=7.405  ps=7.405
xsw10_2   src10   SEG10  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.4123  l=0.5   nf=1  ad=0.9896  as=0.9896  pd=7.405  ps=7.405
xsw10_3   src10   SEG10  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.4123  l=0.5   nf=1  ad=0.9896  as=0.9896  pd=7.405  ps=7.405
xsw11_1   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8692  l=0.5   nf=1  ad=1.1221  as=1.1221  pd=8.318  ps=8.318
xsw11_2   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8692  l=0.5   nf=1  ad=1.1221  as=1.1221  pd=8.318  ps=8.318
xsw11_3   src11   SEG11  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.8692  l=0.5   nf=1  ad=1.1221  as=1.1221  pd=8.318  ps=8.318
xsw12_1   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3410  l=0.5   nf=1  ad=0.9689  as=0.9689  pd=7.262  ps=7.262
xsw12_2   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3410  l=0.5   nf=1  ad=0.9689  as=0.9689  pd=7.262  ps=7.262
xsw12_3   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3410  l=0.5   nf=1  ad=0.9689  as=0.9689  pd=7.262  ps=7.262
xsw12_4   src12   SEG12  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.3410  l=0.5   nf=1  ad=0.9689  as=0.9689  pd=7.262  ps=7.262
xsw13_1   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.9100  l=0.5   nf=1  ad=1.1339  as=1.1339  pd=8.400  ps=8.400
xsw13_2   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.9100  l=0.5   nf=1  ad=1.1339  as=1.1339  pd=8.400  ps=8.400
xsw13_3   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.9100  l=0.5   nf=1  ad=1.1339  as=1.1339  pd=8.400  ps=8.400
xsw13_4   src13   SEG13  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.9100  l=0.5   nf=1  ad=1.1339  as=1.1339  pd=8.400  ps=8.400
xsw14_1   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.7007  l=0.5   nf=1  ad=1.0732  as=1.0732  pd=7.981  ps=7.981
xsw14_2   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.7007  l=0.5   nf=1  ad=1.0732  as=1.0732  pd=7.981  ps=7.981
xsw14_3   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.7007  l=0.5   nf=1  ad=1.0732  as=1.0732  pd=7.981  ps=7.981
xsw14_4   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.7007  l=0.5   nf=1  ad=1.0732  as=1.0732  pd=7.981  ps=7.981
xsw14_5   src14   SEG14  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.7007  l=0.5   nf=1  ad=1.0732  as=1.0732  pd=7.981  ps=7.981
xsw15_1   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902
xsw15_2   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902
xsw15_3   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902
xsw15_4   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902
xsw15_5   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902
xsw15_6   src15   SEG15  VREF   VREF  sky130_fd_pr__nfet_g5v0d10v5  w=3.6611  l=0.5   nf=1  ad=1.0617  as=1.0617  pd=7.902  ps=7.902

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
