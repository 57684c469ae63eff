* ESTRO divider: early trip on a cold fall from 3.6 V at every level
* ------------------------------------------------------------------------------
* div_early.sp  estro_div, 23 mV/us from 3.6 V, -40 C, COLD set
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/estro_div.spice
.include ../../cells/estro_hold.spice

* The process is set on the .lib line and the control section sets the
* temperature. Without rshunt the ss, -40 C operating point fell back to a
* transient one at some VDDA; 3e14 ohm carries 10 fA against tens of pA.
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500 rshunt=3e14
.param coldv = 1
.param b1 = 0
.param b2 = 1
.param b3 = 1
.param b4 = 1

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* 3.6 to 1.0 V at 23 mV/us after 10 us at 3.6 V
vsup    vsup 0 pwl(0 3.6 10u 3.6 123u 1.0 150u 1.0)
rsup    vsup vdda 1

ebyp1   b1   0 vdda 0 {b1}
ebyp2   b2   0 vdda 0 {b2}
ebyp3   b3   0 vdda 0 {b3}
ebyp4   b4   0 vdda 0 {b4}
ecold   c1   0 vdda 0 {coldv}
vpd     p1   0 dc 0
rbyp1   b1   byp_n1  5k
rbyp2   b2   byp_n2  5k
rbyp3   b3   byp_n3  5k
rbyp4   b4   byp_n4  5k
rcold   c1   cold    5k
rpd     p1   pd_h    5k

* Reference stand-in with the diode's output impedance, and IBN at 25 nA
vref    vref_src 0 dc 0.48
rref    vref_src vref 200k
cref    vref 0 20f
vbias   vbias 0 dc 3.3
ibias   vbias ibn dc 25n
xnb     ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xdiv  vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div

* Comparator input stage as the load (native pair, tail, cascodes, diodes). The
* whole comparator's bistable second stage kept the ss, -40 C operating point
* from converging, so it is left out.
xinp  d1   tap_in tail 0 sky130_fd_pr__nfet_05v0_nvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn  d2   vref   tail 0 sky130_fd_pr__nfet_05v0_nvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail tail ibn    0    0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcs1  a1   ibn    d1   0 sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2  a2   ibn    d2   0 sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld1  a1   a1     vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 nf=7 ad=1.218 as=1.218 pd=8.98 ps=8.98
xld2  a2   a2     vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 nf=7 ad=1.218 as=1.218 pd=8.98 ps=8.98

* routing to the comparator input
rwire tap tap_in 10
cwire tap_in 0 6f

.control
save v(vdda) v(tap) v(vref)

* T = 12
alterparam b1 = 1
reset
option temp=-40
tran 0.1u 125u 0 0.5u
meas tran t_cross when v(tap) = v(vref) fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let early = 100 * (vdda_cross / 2.88 - 1)
echo "early_pct_t12 = $&early"

* T = 11
alterparam b1 = 0
reset
option temp=-40
tran 0.1u 125u 0 0.5u
meas tran t_cross when v(tap) = v(vref) fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let early = 100 * (vdda_cross / 2.64 - 1)
echo "early_pct_t11 = $&early"

* T = 10
alterparam b1 = 1
alterparam b2 = 0
reset
option temp=-40
tran 0.1u 125u 0 0.5u
meas tran t_cross when v(tap) = v(vref) fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let early = 100 * (vdda_cross / 2.4 - 1)
echo "early_pct_t10 = $&early"

* T = 9
alterparam b2 = 1
alterparam b3 = 0
reset
option temp=-40
tran 0.1u 125u 0 0.5u
meas tran t_cross when v(tap) = v(vref) fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let early = 100 * (vdda_cross / 2.16 - 1)
echo "early_pct_t9 = $&early"

* T = 8
alterparam b3 = 1
alterparam b4 = 0
reset
option temp=-40
tran 0.1u 125u 0 0.5u
meas tran t_cross when v(tap) = v(vref) fall = 1
meas tran vdda_cross find v(vdda) at = t_cross
let early = 100 * (vdda_cross / 1.92 - 1)
echo "early_pct_t8 = $&early"
quit
.endc
.end
