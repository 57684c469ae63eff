* ESTRO power-up, bias restart and slow rising trip
* ------------------------------------------------------------------------------
* powerup.sp  0 to 3.3 V in 100 us, test mode, then PD, then a slow rise
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8, test mode (vtest)
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1

* power-up, PD pulse at 3.3 V, drop below the level, slow rise at 1 V/s
vvdda vdda_src 0 pwl(0 0 100u 3.3 15m 3.3 16m 2.45 21m 2.45 521m 2.95)
vtest test_src 0 dc {vdd}
vpd   pd_src   0 pwl(0 0 5m 0 5.000005m {vdd} 10m {vdd} 10.000005m 0)
vclk  clk_src  0 dc 0

.save v(vdda) v(resetn) v(vcore) v(xtop.xbias.vs) v(xtop.bias_ok)
.tran 1u 521m 0 20u

.control
* Nothing after the slow rising trip is read, so the run ends there. RESETN
* high reaches 1.62 V at every corner and its threshold is at most 0.99 V.
stop when time gt 21.04m when v(resetn) gt 1.2
run
let threshold = v(vcore)[0] / 2

* power-up release against the slow rising trip
meas tran vrise_first find v(vdda) when v(resetn)=$&threshold rise=1
meas tran vrise_slow  find v(vdda) when v(resetn)=$&threshold rise=1 td=21m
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
let ok_level = vecmax(v(vdda)) / 2
meas tran tbias_ok when v(xtop.bias_ok)=$&ok_level rise=1 td=10m
let bias_restart_us = (tbias_ok - 10.000005e-3) * 1e6
print bias_restart_us

* batch mode would run the analysis again after this section
quit
.endc
.end
