* ------------------------------------------------------------------------------
* div_fall.sp  estro_div tap on a fast fall, ss, -40 C
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/estro_div.spice

.temp -40
.param dech = 1
.param cold = 1

* The string carries a few pA at ss and -40 C, so gmin is lowered to keep the
* simulator's own shunt conductances below the string current.
.option method=gear gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* 3.3 to 1.0 V in 100 us after 10 us at 3.3 V; LVL = 1 (T = 11, BYP_N1 low).
vsup    vsup    0 pwl(0 3.3 10u 3.3 110u 1.0 150u 1.0)
rsup    vsup    vdda 1

ebyp1   b1 0 vdda 0 0
ebyp2   b2 0 vdda 0 1
ebyp3   b3 0 vdda 0 1
ebyp4   b4 0 vdda 0 1
ecold   c1 0 vdda 0 {cold}
edec    d1 0 vdda 0 {dech}
vpd     p1 0 dc 0

* stand-ins for the reference and the bias (VREF, and IBN at 25 nA)
vref    vref_src 0 dc 0.42
rref    vref_src vref 10k
vbias   vbias   0 dc 3.3
ibias   vbias   ibn dc 25n
xnb     ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbyp1   b1 byp_n1 5k
rbyp2   b2 byp_n2 5k
rbyp3   b3 byp_n3 5k
rbyp4   b4 byp_n4 5k
rcold   c1 cold   5k
rdec    d1 dec_h  5k
rpd     p1 pd_h   5k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdiv vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold dec_h vref ibn estro_div

* wire and comparator input load on TAP
cwire tap 0 30f

.control
save v(vdda) v(tap)
set vref = 0.42
let trip_dc = $vref * 11 * 4 / 7
echo "trip_dc_v = $&trip_dc"

* Cff engaged
tran 0.1u 80u 0 0.5u
meas tran t_cross when v(tap) = $vref fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let lag = 1000 * (trip_dc - vdda_cross)
echo "vdda_cross_cff_v = $&vdda_cross"
echo "lag_cff_mv = $&lag"

* Cff switch held open (DEC_H low), Cb still on
alterparam dech = 0
reset
tran 0.1u 80u 0 0.5u
meas tran t_cross when v(tap) = $vref fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let lag = 1000 * (trip_dc - vdda_cross)
echo "vdda_cross_open_v = $&vdda_cross"
echo "lag_open_mv = $&lag"
.endc
.end
