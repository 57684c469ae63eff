* ESTRO whole circuit with the release RTL acting
* ------------------------------------------------------------------------------
* system.sp  Power-up, PD pulse, brown-out and release count
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8; test mode until the first release, so that it takes 16 clocks
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1
.param period=30.517578125u

* power-up, PD pulse at 2 ms, brown-out to 2.3 V at 4 ms, recovery at 5.2 ms
vvdda vdda_src 0 pwl(0 0 100u 3.3 4m 3.3 4.1m 2.3 5.1m 2.3 5.2m 3.3)
vpd   pd_src   0 pwl(0 0 2m 0 2.000005m {vdd} 2.5m {vdd} 2.500005m 0)
vclk  clk_src  0 pulse(0 {vdd} 10u 5n 5n {period/2-5n} {period})
vtest test_src 0 pwl(0 {vdd} 1.5m {vdd} 1.500005m 0)

.tran 1u 257m 0 2u

* PD pulse: RESETN stays high
.meas tran pd_resetn_min_v min v(resetn) from=1.9m to=3.9m

* brown-out: RESETN low, then release counted from DEC_L's rise
.meas tran brownout_resetn_v find v(resetn) at=5m
.meas tran tdecl_rise   when v(dec_l)=half   rise=1 td=4.2m
.meas tran tresetn_rise when v(resetn)=half  rise=1 td=4.2m
.meas tran release_clocks param='(tresetn_rise-tdecl_rise)/period'
.end
