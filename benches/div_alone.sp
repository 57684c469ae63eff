* ESTRO divider alone: tap ratio on the 2.64 V level
* ------------------------------------------------------------------------------
* div_alone.sp  estro_div alone: tap ratio at 3.3 V on the 2.64 V level
* ------------------------------------------------------------------------------
* The 2.64 V level bypasses the top unit (BYP_N1 low), so TAP is 2/11 of VDDA.
* VDDA is held at 3.3 V at every corner. COLD is clear, so only the string sets
* the tap. IBN comes from one 25 nA unit into a kit diode of the tail's size.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_div.spice
.include ../cells/estro_hold.spice

* ------------------------------------------------------------------------------
* Supply, controls and bias
* ------------------------------------------------------------------------------
vdda    vdda    0       3.3
vlow    low     0       0
rbyp1   low     byp_n1  5k
rbyp2   vdda    byp_n2  5k
rbyp3   vdda    byp_n3  5k
rbyp4   vdda    byp_n4  5k
rcold   low     cold    5k
rpd     low     pd_h    5k
iref    vdda    ibn     25n
xdio    ibn     ibn     0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdiv    vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div
cwire   tap     0       6f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vdda) v(tap) i(vdda)
op
let ratio_pct  = 100 * v(tap) / v(vdda)
let error_pct  = 100 * (v(tap) / v(vdda) * 11 / 2 - 1)
let current_na = -1e9 * i(vdda)
echo "tap_ratio_pct = $&ratio_pct"
echo "tap_error_pct = $&error_pct"
echo "supply_na = $&current_na"
.endc
.end
