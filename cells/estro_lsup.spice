* ------------------------------------------------------------------------------
* estro_lsup.spice  VCORE to VDDA cross-coupled level shifter
* ------------------------------------------------------------------------------

.subckt estro_lsup VCORE VDDA VSS IN OUT OUT_N

* input phase on VCORE
Xinv IN VSS VSS VCORE VCORE in_n sky130_fd_sc_hd__inv_1

* pull-downs
* W 2 at L 0.5 sinks about 160 uA at Vgs 1.62 V (77 uA/um in the gm/ID table
* at 27 C), five times what a load passes at VDDA 3.6 V, ss -40 C included
Xpull_n OUT_N IN   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull   OUT   in_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled loads
* minimum width at L 1 keeps the fight current near 30 uA at |Vgs| 3.6 V
Xload_n OUT_N OUT   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload   OUT   OUT_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends estro_lsup
