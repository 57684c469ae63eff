* ------------------------------------------------------------------------------
* ref_fall.sp  VREF on the 23 mV/us fall, bias block and reference
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/estro_ref.spice
.include ../../cells/estro_wells.spice
.include ../../cells/estro_bias.spice
.temp 27
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* settled at 3.3 V, then 3.3 to 1.0 V in 100 us
vdda    vdda_src 0      pwl(0 3.3 200u 3.3 300u 1.0)
rvdda   vdda_src vdda   10
vpd     pd_src  0       dc 0
rpd     pd_src  pd_h    1k
vseg    seg_src 0       dc 1.8
rseg    seg_src seg     5k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias   vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias
xref    vdda 0 vref seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xwell   0 vref vdrain estro_wells
cwire   vref    0       50f
cibn    ibn     0       100f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vdda) v(vref) v(vdrain)
tran 0.1u 300u 0 0.5u
meas tran vref_settled find v(vref) at=199u
meas tran vdrain_settled find v(vdrain) at=199u
meas tran t_2v64 when v(vdda)=2.64 fall=1
meas tran t_1v8 when v(vdda)=1.8 fall=1
meas tran vref_2v64 find v(vref) at=t_2v64
meas tran vdrain_2v64 find v(vdrain) at=t_2v64
meas tran vref_low min v(vref) from=200u to=t_1v8
meas tran vref_high max v(vref) from=200u to=t_1v8
let fall_dev_mv = 1000 * (vref_2v64 - vref_settled)
let fall_min_mv = 1000 * (vref_low - vref_settled)
let fall_max_mv = 1000 * (vref_high - vref_settled)
let vdrain_dev_mv = 1000 * (vdrain_2v64 - vdrain_settled)
echo "vref_fall_at_2v64_mv = $&fall_dev_mv"
echo "vref_fall_min_mv = $&fall_min_mv"
echo "vref_fall_max_mv = $&fall_max_mv"
echo "vdrain_fall_at_2v64_mv = $&vdrain_dev_mv"
.endc
.end
