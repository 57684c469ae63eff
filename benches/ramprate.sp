* ESTRO falling trip against ramp rate
* ------------------------------------------------------------------------------
* ramprate.sp  Falling trip at {rate} V/s, 2.64 V level, TRIM 8
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice
.include $ROOT/benches/estro_nodeset_285_lvl1.spice

* LVL 1, TRIM 8, test mode (vtest)
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1
.param rate=1
.param vstart=2.85 vstop=2.45
.param tramp={(vstart-vstop)/rate}

vvdda vdda_src 0 pwl(0 {vstart} 1m {vstart} {1m+tramp} {vstop})
vtest test_src 0 dc {vdd}
vpd   pd_src   0 dc 0
vclk  clk_src  0 dc 0

.save v(vdda) v(resetn)
.tran {20u/rate} {1m+tramp} 0 {100u/rate}
.meas tran trip_v find v(vdda) when v(resetn)=half fall=1 td=1m
.end
