* ESTRO whole circuit with the release RTL acting
* ------------------------------------------------------------------------------
* system.sp  Power-up, PD pulse, brown-out and release count
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8; test mode until the first release, so that it takes 16 clocks
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1
.param period=30.517578125u

* power-up from 0, PD pulse at 2.8 ms, brown-out to 2.3 V at 4 ms, recovery at 5.2 ms
vvdda vdda_src 0 pwl(0 0 0.1m 3.3 4m 3.3 4.1m 2.3 5.1m 2.3 5.2m 3.3)
vpd   pd_src   0 pwl(0 0 2.8m 0 2.800005m {vdd} 3.3m {vdd} 3.300005m 0)
* A sine through the fixture's 1 kOhm, squared by the kit buffer in front of the
* logic, as a crystal oscillator's output is. Pulse edges put a breakpoint on
* every edge, which cost three times the run.
vclk  clk_src  0 sin({vdd/2} {vdd/2} {1/period} 10u)
* At ss, -40 C the first release comes 1.2 ms after the start, once the string
* has recharged TAP after the power-up hold, and 16 clocks later test mode may end
vtest test_src 0 pwl(0 {vdd} 2.5m {vdd} 2.500005m 0)

* KLU and the standard reltol halve the run; the figure is a clock count
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-11

.save v(resetn) v(dec_l)
.tran 1u 257m 0 10u

* PD pulse: RESETN stays high
.meas tran pd_resetn_min_v min v(resetn) from=2.7m to=3.9m

* brown-out: RESETN low, then release counted from VDDA crossing the level on
* the recovery ramp, so that the analog recovery is inside the count
.meas tran brownout_resetn_v find v(resetn) at=5m
.meas tran tlevel_rise  when v(vdda)=2.64    rise=1 td=4.2m
.meas tran tdecl_rise   when v(dec_l)=half   rise=1 td=4.2m
.meas tran tresetn_rise when v(resetn)=half  rise=1 td=4.2m
.meas tran recovery_us  param='(tdecl_rise-tlevel_rise)*1e6'
.meas tran release_clocks param='(tresetn_rise-tlevel_rise)/period'
.end
