* ESTRO hysteresis at the 2.64 V level on slow ramps
* ------------------------------------------------------------------------------
* hyst.sp  Falling and rising trips at 1 V/s, test mode
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice
.include $ROOT/benches/estro_nodeset_285_lvl1.spice

* BIAS_OK settled high. Without this seed the operating point at ss, -40 C fell
* back to a transient one once the power-up hold was added to the bias block.
.nodeset v(xtop.bias_ok)=2.85

* LVL 1, TRIM 8, test mode (vtest)
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1

* settled at 2.85 V, down to 2.45 V, up to 2.95 V
vvdda vdda_src 0 pwl(0 2.85 1m 2.85 401m 2.45 901m 2.95)
vtest test_src 0 dc {vdd}
vpd   pd_src   0 dc 0
vclk  clk_src  0 dc 0

.save v(vdda) v(resetn)
.tran 10u 901m 0 100u
.meas tran vfall  find v(vdda) when v(resetn)=half fall=1 td=1m
.meas tran vrise  find v(vdda) when v(resetn)=half rise=1 td=401m
.meas tran hyst_mv param='(vrise-vfall)*1000'
.end
