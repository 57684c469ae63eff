* ------------------------------------------------------------------------------
* comp_char.sp  estro_comp with estro_bias: trip, hysteresis, delay, current
* ------------------------------------------------------------------------------
* INP and INN come through 1 Mohm, the order of the divider tap and the
* reference diode. Trips are read at the comparator pins, so source lag
* does not enter them.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_bias.spice
.include ../cells/estro_comp.spice
.temp 27

.param vcm = 0.45

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VDDA: ramp, hold, then down to 1.8 V for the logic-level check
vdda  vdda  0 pwl(0 0 100u 3.3 2600u 3.3 2700u 1.8)
vddc  vddc  0 pwl(0 0 100u 3.3 2600u 3.3 2700u 1.8)
* PD_H pulse at VDDA level with 10 ns edges through 1 kohm
vpd   pd_src 0 pwl(0 0 2210u 0 2210.01u 3.3 2280u 3.3 2280.01u 0)
rpd   pd_src pd_h 1k

* INP: slow triangle (0.02 mV/us), then 4 mV/us ramps, then two levels at 1.8 V
*                      slow up             slow down
vinp  inp_src 0 pwl(0 {vcm-0.02} 200u {vcm-0.02} 1200u {vcm+0.02} 2200u {vcm-0.02}
*                      4 mV/us up          4 mV/us down
+ 2300u {vcm-0.02} 2310u {vcm+0.02} 2400u {vcm+0.02} 2410u {vcm-0.02}
*                      high from 2441 us (through the drop to 1.8 V), then low
+ 2440u {vcm-0.02} 2441u {vcm+0.02} 2750u {vcm+0.02} 2751u {vcm-0.02})
vinn  inn_src 0 dc {vcm}
rinp  inp_src inp 1meg
rinn  inn_src inn 1meg

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------
xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias
xcomp vddc 0 inp inn ibn pd_h bias_ok dec_h estro_comp

* Tap (Cb of the divider) and reference node capacitance, wires, loads
cinp  inp     0 1p
cinn  inn     0 100f
cibn  ibn     0 50f
cok   bias_ok 0 20f
cdec  dec_h   0 30f
rdr   vdrain  0 24meg

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vddc) v(inp) v(inn) v(dec_h) v(bias_ok) i(vddc) i(vdda)
tran 0.1u 2800u 0 0.5u
let vin  = v(inp) - v(inn)
let half = v(dec_h) - 0.5 * v(vddc)
let ic   = -i(vddc)

* Power-up: DEC_H must stay low with INP below INN
meas tran dec_pu_max max v(dec_h) from=0 to=190u

* Slow triangle
meas tran t_rise when half=0 rise=1 td=200u
meas tran t_fall when half=0 fall=1 td=1200u
meas tran vtrip_rise find vin at=t_rise
meas tran vtrip_fall find vin at=t_fall

* Delay at 4 mV/us, from the pin crossing the slow-ramp trip
meas tran t_in_up  when vin=vtrip_rise rise=1 td=2290u
meas tran t_out_up when half=0 rise=1 td=2290u
meas tran t_in_dn  when vin=vtrip_fall fall=1 td=2390u
meas tran t_out_dn when half=0 fall=1 td=2390u

* Current, both decision states at 3.3 V
meas tran ic_low  avg ic from=150u  to=190u
meas tran ic_high avg ic from=2500u to=2590u
meas tran ib_33   avg i(vdda) from=150u to=190u

* Power-down
meas tran ic_pd   avg ic from=2240u to=2279u
meas tran dec_pd  min v(dec_h) from=2211u to=2279u

* Logic levels at VDDA = 1.8 V
meas tran dec_18_high find v(dec_h) at=2745u
meas tran dec_18_low  find v(dec_h) at=2795u
meas tran vdd_18      find v(vddc) at=2795u

let hyst_mv   = (vtrip_rise - vtrip_fall) * 1000
let offset_mv = (vtrip_rise + vtrip_fall) / 2 * 1000
let rise_mv   = vtrip_rise * 1000
let fall_mv   = vtrip_fall * 1000
let delay_up  = (t_out_up - t_in_up) * 1e6
let delay_dn  = (t_out_dn - t_in_dn) * 1e6
let ilow_na   = ic_low * 1e9
let ihigh_na  = ic_high * 1e9
let hyst_vdda = hyst_mv * 44 / 7
let ipd_na    = ic_pd * 1e9
echo "trip_rise_mv = $&rise_mv"
echo "trip_fall_mv = $&fall_mv"
echo "hyst_in_mv = $&hyst_mv"
echo "hyst_vdda_mv_at_44_7 = $&hyst_vdda"
echo "offset_mv = $&offset_mv"
echo "delay_rise_us = $&delay_up"
echo "delay_fall_us = $&delay_dn"
echo "icomp_low_na = $&ilow_na"
echo "icomp_high_na = $&ihigh_na"
echo "icomp_pd_na = $&ipd_na"
echo "dec_pd_min_v = $&dec_pd"
echo "dec_powerup_max_v = $&dec_pu_max"
echo "dec_1v8_high_v = $&dec_18_high"
echo "dec_1v8_low_v = $&dec_18_low"
echo "vdda_1v8_v = $&vdd_18"
.endc
.end
