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

.tran 1u 525m 0 20u

* slow rising trip and the power-up release
.meas tran vrise_slow  find v(vdda) when v(resetn)=half rise=1 td=8m
.meas tran vrise_first find v(vdda) when v(resetn)=half rise=1
.meas tran release_margin_mv param='(vrise_first-vrise_slow)*1000'

* bias restart after PD falls
.meas tran tbias_ok when v(xtop.bias_ok)=1.65 rise=1 td=520m
.meas tran bias_restart_us param='(tbias_ok-520.000005m)*1e6'

.control
run

* highest RESETN before VDDA first passes the slow rising trip
let passing = vrise_slow * 100u / 3.3
meas tran early_high_v max v(resetn) from=0 to=$&passing

* bias current (its degeneration voltage) against VDDA on the power-up ramp
meas tran ibias_settled find v(xtop.xbias.vs) at=1.9m
let ibias_90 = 0.9 * ibias_settled
meas tran bias_up_vdda_v find v(vdda) when v(xtop.xbias.vs)=$&ibias_90 rise=1
.endc
.end
