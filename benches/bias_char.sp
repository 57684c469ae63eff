* ------------------------------------------------------------------------------
* bias_char.sp  estro_bias start-up, restart, line and current
* ------------------------------------------------------------------------------
* One transient: VDDA 0 to 3.3 V in 100 us, a PD pulse at 3.3 V, then a slow
* sweep of VDDA from 3.6 V down to 1.8 V at 2 mV/us.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_bias.spice
.include ../cells/estro_ref.spice
.include ../cells/estro_wells.spice
.temp 27
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
*                 ramp        settle      line sweep
vdda vdda 0 pwl(0 0 100u 3.3 400u 3.3 450u 3.6 1350u 1.8)

* PD_H at VDDA level with 10 ns edges through 1 kohm
vpdh pd_src 0 pwl(0 0 200u 0 200.01u 3.3 300u 3.3 300.01u 0)
rpdh pd_src pd_h 1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias

* Reference load at code 8, segments from VCORE logic
vseg  seg_on 0 dc 1.8
rseg  seg_on seg 5k
xref  vdda 0 vref seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xwell 0 vref vdrain estro_wells

* Wire and gate loads
cibn  ibn     0 100f
cdr   vdrain  0 50f
ccold cold    0 20f
cok   bias_ok 0 20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vdda) v(bias_ok) v(vdrain) v(vref) v(ibn) v(pd_h) v(cold) i(vdda)
+ v(xbias.en) v(xbias.cold_n) v(xbias.cold_s)
+ @m.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias.xnf.msky130_fd_pr__nfet_05v0_nvt[id]
tran 0.2u 1350u
let icore = @m.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let iload = @m.xbias.xnf.msky130_fd_pr__nfet_05v0_nvt[id]
let ivdda = -i(vdda)

* Start-up on the ramp
meas tran icore_set  find icore at=190u
let i90 = 0.9 * icore_set
meas tran bias_up_t  when icore=i90 rise=1
meas tran bias_up_v  find v(vdda) at=bias_up_t
let okhalf = v(bias_ok) - 0.5 * v(vdda)
meas tran bias_ok_t  when okhalf=0 rise=1 td=1u
meas tran bias_ok_v  find v(vdda) at=bias_ok_t

* Steady state at 3.3 V
meas tran ivdda_33   avg ivdda from=150u to=190u
meas tran iload_33   avg iload from=150u to=190u
meas tran vdrain_33  find v(vdrain) at=190u
meas tran vref_33    find v(vref) at=190u
meas tran vibn_33    find v(ibn) at=190u
meas tran vcold_33   find v(cold) at=190u

* Power-down and restart
meas tran ivdda_pd   avg ivdda from=280u to=299u
meas tran icore_pd   find icore at=299u
meas tran ok_pd      find v(bias_ok) at=299u
meas tran ok_back_t  when okhalf=0 rise=1 td=300u
meas tran icore_back find icore at=390u
meas tran core_back_t when icore=i90 rise=1 td=300u

* Line: 3.6 V at 450 us, 1.8 V at 1350 us (2 mV/us)
meas tran vdrain_36  find v(vdrain) at=450u
meas tran vdrain_18  find v(vdrain) at=1349u
meas tran vref_36    find v(vref) at=450u
meas tran vref_18    find v(vref) at=1349u
meas tran icore_36   find icore at=450u
meas tran icore_18   find icore at=1349u
meas tran vibn_36    find v(ibn) at=450u
meas tran vibn_18    find v(ibn) at=1349u
meas tran ok_min     min v(bias_ok) from=450u to=1349u

* COLD hold: the latch opens after the decision has settled, and PD leaves
* COLD where it was
let enhalf = v(xbias.en) - 0.5 * v(vdda)
let decision = v(xbias.cold_n) - 0.5 * v(vdda)
let ok_time = bias_ok_t
meas tran en_up_t    when enhalf=0 rise=1 td=$&ok_time
meas tran dec_at_en  find decision at=en_up_t
meas tran dec_set    find decision at=190u
meas tran en_back_t  when enhalf=0 rise=1 td=300u
meas tran dec_at_back find decision at=en_back_t
meas tran dec_back   find decision at=440u
meas tran cold_pre   find v(cold) at=199u
meas tran cold_hi    max v(cold) from=199u to=395u
meas tran cold_lo    min v(cold) from=199u to=395u

let en_delay_us    = (en_up_t - bias_ok_t) * 1e6
let en_back_us     = (en_back_t - 300u) * 1e6
let en_agrees      = (dec_at_en * dec_set) gt 0
let back_agrees    = (dec_at_back * dec_back) gt 0
let cold_glitch_v  = cold_hi - cold_lo
let core_na        = icore_set * 1e9
let bias_na        = (ivdda_33 - iload_33) * 1e9
let load_na        = iload_33 * 1e9
let pd_na          = ivdda_pd * 1e9
let restart_us     = (ok_back_t - 300u) * 1e6
let back_ratio     = icore_back / icore_set
let core_back_us   = (core_back_t - 300u) * 1e6
let line_vdrain    = (vdrain_36 - vdrain_18) / 1.8
let line_vref_mv   = (vref_36 - vref_18) / 1.8 * 1000
let line_core_pct  = (icore_36 - icore_18) / icore_set / 1.8 * 100
echo "bias_core_na = $&core_na"
echo "bias_vdda_na = $&bias_na"
echo "vdrain_load_na = $&load_na"
echo "bias_up_vdda_v = $&bias_up_v"
echo "bias_ok_vdda_v = $&bias_ok_v"
echo "vdrain_v = $&vdrain_33"
echo "vref_load_v = $&vref_33"
echo "ibn_v = $&vibn_33"
echo "cold_v = $&vcold_33"
echo "pd_vdda_na = $&pd_na"
echo "pd_core_a = $&icore_pd"
echo "pd_bias_ok_v = $&ok_pd"
echo "bias_restart_us = $&restart_us"
echo "restart_core_ratio = $&back_ratio"
echo "restart_core_90_us = $&core_back_us"
echo "vdrain_1v8_v = $&vdrain_18"
echo "vdrain_3v6_v = $&vdrain_36"
echo "dvdrain_dvdda = $&line_vdrain"
echo "dvref_dvdda_mv_per_v = $&line_vref_mv"
echo "core_line_pct_per_v = $&line_core_pct"
echo "ibn_1v8_v = $&vibn_18"
echo "ibn_3v6_v = $&vibn_36"
echo "bias_ok_min_sweep_v = $&ok_min"
echo "cold_v_before_pd = $&cold_pre"
echo "cold_glitch_pd_v = $&cold_glitch_v"
echo "cold_hold_open_after_ok_us = $&en_delay_us"
echo "cold_hold_open_after_pd_us = $&en_back_us"
echo "cold_decision_settled_at_open = $&en_agrees"
echo "cold_decision_settled_at_reopen = $&back_agrees"
.endc
.end
