* ESTRO whole circuit with the release RTL acting
* ------------------------------------------------------------------------------
* system.sp  Power-up, PD pulse, brown-out and release count
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8; test mode until the first release, so that it takes 16 clocks
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1
.param period=30.517578125u

* The release logic has no reset of its own. VDDA stays at 0 for the first
* 1 ms, so that 16 clocks flush the PD window while DEC_L is low.

* power-up at 1 ms, PD pulse at 3 ms, brown-out to 2.3 V at 5 ms, recovery at 6.2 ms
vvdda vdda_src 0 pwl(0 0 1m 0 1.1m 3.3 5m 3.3 5.1m 2.3 6.1m 2.3 6.2m 3.3)
vpd   pd_src   0 pwl(0 0 3m 0 3.000005m {vdd} 3.5m {vdd} 3.500005m 0)
vclk  clk_src  0 pulse(0 {vdd} 10u 5n 5n {period/2-5n} {period})
vtest test_src 0 pwl(0 {vdd} 2.5m {vdd} 2.500005m 0)

* KLU and the standard reltol halve the run; the figure is a clock count
.option klu reltol=1e-3

.save v(resetn) v(dec_l)
.tran 1u 258m 0 10u

* PD pulse: RESETN stays high
.meas tran pd_resetn_min_v min v(resetn) from=2.9m to=4.9m

* brown-out: RESETN low, then release counted from DEC_L's rise
.meas tran brownout_resetn_v find v(resetn) at=6m
.meas tran tdecl_rise   when v(dec_l)=half   rise=1 td=5.2m
.meas tran tresetn_rise when v(resetn)=half  rise=1 td=5.2m
.meas tran release_clocks param='(tresetn_rise-tdecl_rise)/period'
.end
