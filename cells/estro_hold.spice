* ------------------------------------------------------------------------------
* estro_hold.spice  Unity-gain TAP follower for the plate hold bus
* ------------------------------------------------------------------------------
.subckt estro_hold VDDA VSS IN OUT FB IBN

* A single-stage mirror OTA, so the held plates (1.5 to 3.5 pF) set the only
* low-frequency pole and the loop needs no compensation. IBN grounded in
* power-down leaves every branch off.
* Every device is written one finger to an instance, as it will be drawn: the
* kit's corner shifts follow an instance's width, not its finger's.

* tail, one IBN unit (25 nA)
Xtail tail IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* native pair, weak inversion at 12.5 nA, Vgs near 0.1 V, works down to TAP = 0.25 V
Xinp  d1   IN   tail VSS  sky130_fd_pr__nfet_05v0_nvt  w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn  d2   FB   tail VSS  sky130_fd_pr__nfet_05v0_nvt  w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads
Xld1  d1   d1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xld2  d2   d2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink path
Xcp   m    d2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcn   m    m    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output copies at 2 to 1, so the bus can source or sink 50 nA against the
* held Cff plates on a 23 mV/us edge.
Xop_1 OUT  d1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xop_2 OUT  d1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xon_1 OUT  m    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xon_2 OUT  m    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58

.ends estro_hold
