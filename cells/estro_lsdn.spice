* ------------------------------------------------------------------------------
* estro_lsdn.spice  VDDA to VCORE shifter, low without VDDA
* ------------------------------------------------------------------------------

.subckt estro_lsdn VCORE VDDA VSS IN OUT

* ------------------------------------------------------------------------------
* NAND of IN and VDDA on VCORE
* ------------------------------------------------------------------------------

* 5 V devices because IN and VDDA reach 3.6 V on the gates. VDDA itself is the
* presence input, so no divider or reference draws current in either state.

* pull-ups
* the IN device lifts x within 1 ns of DEC_H falling (0.35 ns at tt)
* the wide VDDA device holds x high until VDDA nears VCORE - |Vtp|, which puts
* the rising threshold at 1.02 V at tt and 0.94 to 1.28 V over corners and VCORE
Xup_in   x IN   VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_vdda x VDDA VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down stack
* the IN device matches its pull-up, so the long VDDA device alone is the weak
* side of the presence threshold
Xdn_in   x    IN   stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_vdda stack VDDA VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

Xout x VSS VSS VCORE VCORE OUT sky130_fd_sc_hd__inv_1

.ends estro_lsdn
