* ESTRO untrimmed falling trip of one mismatch sample
* ------------------------------------------------------------------------------
* mismatch.sp  Falling trip at 30 V/s, 2.64 V level, TRIM 8
* ------------------------------------------------------------------------------
.include $ROOT/benches/estro_fixture.spice
.include $ROOT/benches/estro_nodeset_285_lvl1.spice

* LVL 1, TRIM 8, test mode (vtest)
.param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1

* Settled at 2.85 V, down to 2.40 V at 30 V/s. At 27 C the string settles in
* microseconds, so the faster ramp reads the same trip (search_lag_pct of the
* trim bench).
vvdda vdda_src 0 pwl(0 2.85 0.2m 2.85 15.2m 2.40)
vtest test_src 0 dc {vdd}
vpd   pd_src   0 dc 0
vclk  clk_src  0 dc 0

* Reference segment sources at TRIM 8. Unseeded, some samples of the widened
* reference failed gmin and source stepping and fell back to a transient
* operating point, a minute a run; the eight on segments sit at VREF and the
* seven off ones near 0.85 V.
.nodeset v(xtop.xref.src1)=0.476  v(xtop.xref.src2)=0.476  v(xtop.xref.src3)=0.476
.nodeset v(xtop.xref.src4)=0.476  v(xtop.xref.src5)=0.476  v(xtop.xref.src6)=0.476
.nodeset v(xtop.xref.src7)=0.476  v(xtop.xref.src8)=0.476
.nodeset v(xtop.xref.src9)=0.85   v(xtop.xref.src10)=0.85  v(xtop.xref.src11)=0.85
.nodeset v(xtop.xref.src12)=0.85  v(xtop.xref.src13)=0.85  v(xtop.xref.src14)=0.85
.nodeset v(xtop.xref.src15)=0.85

.save v(vdda) v(resetn) v(vcore)
.tran 2u 15.2m 0 20u

.control
* Nothing after the trip is read, so the run ends there. Its threshold is
* VCORE/2, at least 0.81 V.
stop when time gt 0.24m when v(resetn) lt 0.5
run
let threshold = v(vcore)[0] / 2
meas tran trip_v find v(vdda) when v(resetn)=$&threshold fall=1 td=0.2m
quit
.endc
.end
