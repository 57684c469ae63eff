* ESTRO idle VDDA current by level, supply and PD
* ------------------------------------------------------------------------------
* iq_sweep.sp  Idle current from a transient, any level
* ------------------------------------------------------------------------------
* level, vdda, pd and pdat come from `signoff sim --at`; the deck sets no
* default, because a .param here would override the value that signoff writes
* above it. With pd = 1, PD rises at pdat: 0 powers up in power-down, with
* COLD still in its power-up state, and 0.003 powers down a settled part.
.include $ROOT/benches/estro_fixture.spice

.param lvl0={level - 2*floor(level/2)}
.param lvl1={floor(level/2) - 2*floor(level/4)}
.param lvl2={floor(level/4)}
.param trim0=0 trim1=0 trim2=0 trim3=1

* CLK still, normal mode
vvdda vdda_src 0 pwl(0 0 100u {vdda})
vtest test_src 0 dc 0
vpd   pd_src   0 pwl(0 0 {pdat+1e-6} 0 {pdat+2e-6} {vdd*pd})
vclk  clk_src  0 dc 0

.save i(vvdda) v(dec_l) v(xtop.cold)
.tran 1u 6m 0 20u
.meas tran ivdda    avg i(vvdda) from=5m to=6m
.meas tran ivdda_ua param='-ivdda*1e6'
.meas tran dec_l_v find v(dec_l) at=6m
.meas tran cold_v  find v(xtop.cold) at=6m
.end
