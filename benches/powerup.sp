* ESTRO power-up, slow rising trip and bias restart
* ------------------------------------------------------------------------------
* powerup.sp  0 to 3.3 V in 100 us, test mode, then PD
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8, test mode (vtest)
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1

* power-up, drop below the level, slow rise at 1 V/s, PD pulse at 3.3 V
vvdda vdda_src 0 pwl(0 0 100u 3.3 2m 3.3 3m 2.45 8m 2.45 508m 2.95 510m 3.3)
vtest test_src 0 dc {vdd}
vpd   pd_src   0 pwl(0 0 515m 0 515.000005m {vdd} 520m {vdd} 520.000005m 0)
vclk  clk_src  0 dc 0

.save v(vdda) v(resetn) v(vcore) v(xtop.xbias.vs) v(xtop.bias_ok)
.tran 1u 525m 0 20u

.control
run
let threshold = v(vcore)[0] / 2

* power-up release against the slow rising trip
meas tran vrise_first find v(vdda) when v(resetn)=$&threshold rise=1
meas tran vrise_slow  find v(vdda) when v(resetn)=$&threshold rise=1 td=8m
let release_margin_mv = (vrise_first - vrise_slow) * 1000
print release_margin_mv

* highest RESETN before VDDA first passes the slow rising trip
let passing = vrise_slow * 100e-6 / 3.3
meas tran early_high_v max v(resetn) from=0 to=$&passing

* bias current (its degeneration voltage) against VDDA on the power-up ramp
meas tran ibias_settled find v(xtop.xbias.vs) at=1.9m
let ibias_90 = 0.9 * ibias_settled
meas tran bias_up_vdda_v find v(vdda) when v(xtop.xbias.vs)=$&ibias_90 rise=1

* bias restart after PD falls
let ok_level = v(vdda)[length(v(vdda)) - 1] / 2
meas tran tbias_ok when v(xtop.bias_ok)=$&ok_level rise=1 td=520m
let bias_restart_us = (tbias_ok - 520.000005e-3) * 1e6
print bias_restart_us

* batch mode would run the analysis again after this section
quit
.endc
.end
