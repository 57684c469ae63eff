* estro_lsdn: VDDA presence threshold, idle current and delays
* ------------------------------------------------------------------------------
* ls_dn.sp  Down shifter bench
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../cells/estro_lsdn.spice
.temp 27

.param vcore = 1.8
.param vdda  = 3.3
.param edge  = 5n

* ------------------------------------------------------------------------------
* VDDA driver stage
* ------------------------------------------------------------------------------

* stands in for the comparator's output inverter on VDDA
.subckt dec_driver VDDA VSS A Y
Xp Y A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn Y A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dec_driver

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcore    vcore    0 {vcore}
Vcore_hi vcore_hi 0 {vcore}
Vcore_lo vcore_lo 0 {vcore}
Vss      vss      0 0

* VDDA from 0 V up, held, and back to 0 V
Vramp vramp 0 pwl(0 0 5u 0 105u 3.3 125u 3.3 225u 0 240u 0)

Vdda_sw  vdda_sw  0 {vdda}
Vdda_low vdda_low 0 1.8

* ------------------------------------------------------------------------------
* Ramp: IN at VDDA and IN at VSS
* ------------------------------------------------------------------------------

Xdrv_hi vramp vss vss    in_hi dec_driver
Xdrv_lo vramp vss vramp  in_lo dec_driver
Xdut_hi vcore_hi vramp vss in_hi out_hi estro_lsdn
Xdut_lo vcore_lo vramp vss in_lo out_lo estro_lsdn

* ------------------------------------------------------------------------------
* Switching at VDDA 3.3 V and 1.8 V
* ------------------------------------------------------------------------------

Vsw     a_sw  0 pwl(0 {vdda} 20u {vdda} {20u+edge} 0 60u 0 {60u+edge} {vdda})
Vsw_low a_low 0 pwl(0 1.8    20u 1.8    {20u+edge} 0 60u 0 {60u+edge} 1.8)
Xdrv_sw  vdda_sw  vss a_sw  in_sw  dec_driver
Xdrv_low vdda_low vss a_low in_low dec_driver
Xdut_sw  vcore vdda_sw  vss in_sw  out_sw  estro_lsdn
Xdut_low vcore vdda_low vss in_low out_low estro_lsdn

* ------------------------------------------------------------------------------
* Loads: release logic input and wire
* ------------------------------------------------------------------------------

Xld_hi  out_hi  vss vss vcore vcore y_hi  sky130_fd_sc_hd__buf_1
Xld_lo  out_lo  vss vss vcore vcore y_lo  sky130_fd_sc_hd__buf_1
Xld_sw  out_sw  vss vss vcore vcore y_sw  sky130_fd_sc_hd__buf_1
Xld_low out_low vss vss vcore vcore y_low sky130_fd_sc_hd__buf_1
Cw_hi   out_hi  0 10f
Cw_lo   out_lo  0 10f
Cw_sw   out_sw  0 10f
Cw_low  out_low 0 10f
Cw_in_hi in_hi  0 10f
Cw_in_lo in_lo  0 10f
Cw_in_sw in_sw  0 10f
Cw_in_low in_low 0 10f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.tran 10n 240u

.control
save vramp vcore out_hi out_lo in_sw out_sw in_low out_low vcore_hi#branch vcore_lo#branch
run
let errors = 0
let half = v(vcore)[0]/2

meas tran t_on  when v(out_hi)=half rise=1
meas tran t_off when v(out_hi)=half fall=1
meas tran vdda_on  find v(vramp) at=t_on
meas tran vdda_off find v(vramp) at=t_off
meas tran t_low_up    when v(vramp)=0.7 rise=1
meas tran t_low_down  when v(vramp)=0.7 fall=1
meas tran t_good_up   when v(vramp)=1.4 rise=1
meas tran t_good_down when v(vramp)=1.4 fall=1
meas tran out_hi_low_up    max v(out_hi) from=0 to=t_low_up
meas tran out_hi_low_down  max v(out_hi) from=t_low_down to=240u
meas tran out_hi_good_up   find v(out_hi) at=t_good_up
meas tran out_hi_good_down find v(out_hi) at=t_good_down
meas tran out_lo_max max v(out_lo)

meas tran i_hi_absent avg i(vcore_hi) from=1u   to=4u
meas tran i_lo_absent avg i(vcore_lo) from=1u   to=4u
meas tran i_hi_good   avg i(vcore_hi) from=110u to=120u
meas tran i_lo_good   avg i(vcore_lo) from=110u to=120u
meas tran i_hi_peak   min i(vcore_hi)

meas tran delay_fall     trig v(in_sw)  val=1.65 fall=1 targ v(out_sw)  val=half fall=1
meas tran delay_rise     trig v(in_sw)  val=1.65 rise=1 targ v(out_sw)  val=half rise=1
meas tran delay_fall_low trig v(in_low) val=0.9  fall=1 targ v(out_low) val=half fall=1
meas tran delay_rise_low trig v(in_low) val=0.9  rise=1 targ v(out_low) val=half rise=1

* OUT must be low below 0.7 V and follow IN from 1.4 V on both ramps
if out_hi_low_up > 0.1*half
  let errors = errors + 1
end
if out_hi_low_down > 0.1*half
  let errors = errors + 1
end
if out_hi_good_up < 1.9*half
  let errors = errors + 1
end
if out_hi_good_down < 1.9*half
  let errors = errors + 1
end
if out_lo_max > 0.1*half
  let errors = errors + 1
end

let iq_absent_na = -1e9*(i_hi_absent + i_lo_absent)/2
let iq_good_na   = -1e9*(i_hi_good + i_lo_good)/2
let i_peak_ua    = -1e6*i_hi_peak
let delay_fall_ns     = delay_fall*1e9
let delay_rise_ns     = delay_rise*1e9
let delay_fall_low_ns = delay_fall_low*1e9
let delay_rise_low_ns = delay_rise_low*1e9
print vdda_on vdda_off
print iq_absent_na iq_good_na i_peak_ua
print delay_fall_ns delay_rise_ns delay_fall_low_ns delay_rise_low_ns
let lsdn_errors = errors
print lsdn_errors
.endc

.end
