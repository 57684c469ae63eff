* ESTRO at the bottom of the VDDA range
* ------------------------------------------------------------------------------
* lowsupply.sp  1.92 V level around a steady {vdda}, test mode
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 4, TRIM 8, test mode (vtest)
.param lvl0=0 lvl1=0 lvl2=1 trim0=0 trim1=0 trim2=0 trim3=1

* power-up to {vdda}, up to 2.2 V and back at 20 V/s
vvdda vdda_src 0 pwl(0 0 100u {vdda} 2m {vdda} {2m+(2.2-vdda)/20} 2.2 {4m+(2.2-vdda)/20} 2.2 {4m+(2.2-vdda)/10} {vdda})
vtest test_src 0 dc {vdd}
vpd   pd_src   0 dc 0
vclk  clk_src  0 dc 0

.save v(vdda) v(resetn) v(xtop.bias_ok) v(xtop.vref)
.tran 1u {5m+(2.2-vdda)/10} 0 20u
.meas tran bias_ok_v  find v(xtop.bias_ok) at=1.9m
.meas tran vref_v     find v(xtop.vref)    at=1.9m
.meas tran resetn_v   find v(resetn)       at=1.9m
.meas tran rise_trip_v find v(vdda) when v(resetn)=half rise=1 td=2m
.meas tran fall_trip_v find v(vdda) when v(resetn)=half fall=1 td=3m
.end
