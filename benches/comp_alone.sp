* ESTRO comparator alone, input hysteresis on a slow ramp
* ------------------------------------------------------------------------------
* comp_alone.sp  estro_comp alone: input hysteresis on a slow ramp
* ------------------------------------------------------------------------------
* IBN comes from one 25 nA unit into a kit diode of the tail's finger size.
* Each microsecond of decision time adds 20 uV to the figure at this 10 uV/us
* ramp. Trips are read at the sources, not the pins, because the flip kicks
* the 1 Mohm pins by a few millivolts through the wiring as DEC_H moves.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_comp.spice
.param vcm  = 0.48

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdda}
iref  vdda ibn 25n
xdio  ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vok   ok_src 0 {vdda}
rok   ok_src bias_ok 1k
rpd   pd_h 0 1k

* ------------------------------------------------------------------------------
* Inputs: INP up and down by 10 mV around INN
* ------------------------------------------------------------------------------
vinp  inp_src 0 pwl(0 {vcm-0.01} 100u {vcm-0.01} 2100u {vcm+0.01} 2200u {vcm+0.01} 4200u {vcm-0.01})
vinn  inn_src 0 {vcm}
rinp  inp_src inp 1meg
rinn  inn_src inn 1meg
cinp  inp 0 1p
cinn  inn 0 100f

xcomp vdda 0 inp inn ibn pd_h bias_ok dec_h estro_comp
cdec  dec_h 0 30f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vdda) v(inp_src) v(inn_src) v(dec_h)
tran 0.5u 4200u 0 1u
let vin  = v(inp_src) - v(inn_src)
let half = v(dec_h) - v(vdda) / 2
meas tran dec_start max v(dec_h) from=50u to=100u
meas tran t_rise when half=0 rise=1 td=100u
meas tran t_fall when half=0 fall=1 td=2100u
meas tran trip_rise find vin at=t_rise
meas tran trip_fall find vin at=t_fall
let hyst_mv      = (trip_rise - trip_fall) * 1000
let offset_mv    = (trip_rise + trip_fall) / 2 * 1000
let dec_start_v  = dec_start
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "dec_start_v = $&dec_start_v"
.endc
.end
