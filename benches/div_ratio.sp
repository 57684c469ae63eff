* ESTRO divider: static tap ratio at every level, and the string current
* ------------------------------------------------------------------------------
* div_ratio.sp  estro_div DC ratio error at the trip, switch drops
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include ../../cells/estro_div.spice
.include ../../cells/estro_hold.spice

* The process is set on the .lib line and the temperature on .temp. Without
* rshunt the ss, -40 C operating point fell back to a transient one at some
* VDDA; 3e14 ohm carries 10 fA against tens of pA.
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500 rshunt=3e14
.param level = 2.64
.param b1 = 0
.param b2 = 1
.param b3 = 1
.param b4 = 1
.param coldv = 0
.param ib = 25n

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vsup    vsup 0 dc {level}
vmeas   vsup vdda dc 0
ebyp1   x1   0 vdda 0 {b1}
ebyp2   x2   0 vdda 0 {b2}
ebyp3   x3   0 vdda 0 {b3}
ebyp4   x4   0 vdda 0 {b4}
ecold   c1   0 vdda 0 {coldv}
vpd     p1   0 dc 0
rbyp1   x1   byp_n1 5k
rbyp2   x2   byp_n2 5k
rbyp3   x3   byp_n3 5k
rbyp4   x4   byp_n4 5k
rcold   c1   cold   5k
rpd     p1   pd_h   5k

vbias   vbias 0 dc 3.3
ibias   vbias ibn dc {ib}
xnb     ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdiv  vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div
cwire tap 0 6f

.control
* string current on the 2.64 V level at 3.3 V, follower unbiased
alterparam level = 3.3
alterparam ib = 0
reset
op
let istring = 1e9 * i(vmeas)
echo "string_na_3v3_lvl1 = $&istring"

alterparam ib = 25n
reset
op
let itotal = 1e9 * i(vmeas)
echo "divider_na_3v3_lvl1 = $&itotal"

* ratio error at the trip, T = 11 down to 8, then T = 12
alterparam level = 2.64
reset
op
let err = 100 * (v(tap) / v(vdda) * 11 / 2 - 1)
let drop_pd = 1000 * v(xdiv.n0)
let drop_byp = 1000 * (v(vdda) - v(xdiv.n11))
echo "ratio_err_pct_t11 = $&err"
echo "pd_drop_mv_t11 = $&drop_pd"
echo "byp_drop_mv_t11 = $&drop_byp"

alterparam level = 2.40
alterparam b1 = 1
alterparam b2 = 0
reset
op
let err = 100 * (v(tap) / v(vdda) * 10 / 2 - 1)
echo "ratio_err_pct_t10 = $&err"

alterparam level = 2.16
alterparam b2 = 1
alterparam b3 = 0
reset
op
let err = 100 * (v(tap) / v(vdda) * 9 / 2 - 1)
echo "ratio_err_pct_t9 = $&err"

alterparam level = 1.92
alterparam b3 = 1
alterparam b4 = 0
reset
op
let err = 100 * (v(tap) / v(vdda) * 8 / 2 - 1)
let drop_pd = 1000 * v(xdiv.n0)
let drop_byp = 1000 * (v(vdda) - v(xdiv.n8))
let istring = 1e9 * i(vmeas)
echo "ratio_err_pct_t8 = $&err"
echo "pd_drop_mv_t8 = $&drop_pd"
echo "byp_drop_mv_t8 = $&drop_byp"
echo "divider_na_t8_trip = $&istring"

alterparam level = 2.88
alterparam b4 = 1
reset
op
let err = 100 * (v(tap) / v(vdda) * 12 / 2 - 1)
let drop_pd = 1000 * v(xdiv.n0)
let istring = 1e9 * i(vmeas)
echo "ratio_err_pct_t12 = $&err"
echo "pd_drop_mv_t12 = $&drop_pd"
echo "divider_na_t12_trip = $&istring"
quit
.endc
.end
