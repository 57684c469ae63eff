* ------------------------------------------------------------------------------
* estro_wells.spice  Well junctions of the drawn reference
* ------------------------------------------------------------------------------
.subckt estro_wells VSS VREF VDRAIN

* ------------------------------------------------------------------------------
* Isolated p-well of estro_ref
* ------------------------------------------------------------------------------
* Magic extracts no well junction, so these stand beside the extracted cell.
* Areas and perimeters are the drawn ones (layout/estro_core.py --wells): the
* p-well is the inside of the n-well ring, 26.62 x 80.52 um, and the deep n-well
* 28.72 x 82.62 um. The deep n-well and its ring sit at VDRAIN, never at VDDA,
* so a fall of VDDA does not pull charge out of VREF.
* The kit's pw2dn card divides a series resistance of 9e-10 ohm by an area in
* square micrometres, which leaves picoohms between the p-well and its junction.
* At 0.48 V a double cannot resolve that drop, and VREF collapses to a few mV.
* The card below is the same junction without the series resistance, as in the
* kit's own no-resistor variant of pw2dn.
xps2dn VSS    VDRAIN sky130_fd_pr__model__parasitic__diode_ps2dn area=2372.8 perim=222.7
dpw2dn VREF   VDRAIN pw2dn_junction area=2143.4 pj=214.3

.model pw2dn_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik={2.08e-9/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30

.ends estro_wells
