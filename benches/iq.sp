* ESTRO idle VDDA current at 3.3 V
* ------------------------------------------------------------------------------
* iq.sp  Idle current from a transient, 2.64 V level
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8, normal mode
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1

* VDDA held at 3.3 V at every corner, CLK still
vvdda vdda_src 0 pwl(0 0 100u 3.3)
vtest test_src 0 dc 0
vpd   pd_src   0 dc 0
vclk  clk_src  0 dc 0

.save i(vvdda)
.tran 1u 6m 0 20u
.meas tran ivdda    avg i(vvdda) from=5m to=6m
.meas tran ivdda_ua param='-ivdda*1e6'
.end
