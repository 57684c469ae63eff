* ESTRO PD released with VDDA below the level
* ------------------------------------------------------------------------------
* pdexit.sp  RESETN after PD falls at 0.9 of the 2.64 V level
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice

* LVL 1, TRIM 8
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1
.param period=30.517578125u
.param vlow={0.9*2.64}
.param tpd_fall=3.2m

* The first release is in test mode (16 clocks), then TEST falls with RESETN
* held high. At ss, -40 C that release comes 1.2 ms after the start, once the
* string has recharged TAP after the power-up hold. VDDA falls to 0.9 of the
* level in power-down, and PD is released there.
vvdda vdda_src 0 pwl(0 0 0.1m 3.3 2.6m 3.3 2.7m {vlow})
vtest test_src 0 pwl(0 {vdd} 2.0m {vdd} 2.000005m 0)
vpd   pd_src   0 pwl(0 0 2.2m 0 2.200005m {vdd} {tpd_fall} {vdd} {tpd_fall+5n} 0)
vclk  clk_src  0 sin({vdd/2} {vdd/2} {1/period} 10u)

.option klu reltol=1e-3 vntol=1e-5 abstol=1e-11

.save v(resetn) v(vdda) v(vcore)
.tran 1u 4.1m 0 10u

.control
run
let threshold = v(vcore)[0] / 2
meas tran resetn_in_pd_v find v(resetn) at=3.15m

* clocks from PD's fall to RESETN's fall; a RESETN that never falls is given
* the rest of the run, which fails the row
let tresetn_fall = 0
meas tran tresetn_fall when v(resetn)=$&threshold fall=1 td=3.2m
if tresetn_fall > 0
  let pd_release_clocks = (tresetn_fall - 3.2m) / 30.517578125u
else
  let pd_release_clocks = (4.1m - 3.2m) / 30.517578125u
  echo "note: RESETN did not fall before the run ended"
end
print pd_release_clocks
quit
.endc
.end
