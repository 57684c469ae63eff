* ------------------------------------------------------------------------------
* ref_mismatch.sp  VREF spread of estro_ref from kit mismatch
* ------------------------------------------------------------------------------
* Thirty copies of the cell, each with its own mismatch draw, on one drain and
* one set of segment controls at code 8. The deck is sourced again after the
* seed is fixed, so the draws repeat from run to run.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/estro_ref.spice
.include ../../cells/estro_wells.spice
.temp 27
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Drain and controls
* ------------------------------------------------------------------------------
vdrain  vdr_src 0      dc 1.14
rdrain  vdr_src vdrain 1k
vseg    seg_src 0      dc 1.8
rseg    seg_src seg    5k

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
xref1   0 0 vref1   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref2   0 0 vref2   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref3   0 0 vref3   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref4   0 0 vref4   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref5   0 0 vref5   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref6   0 0 vref6   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref7   0 0 vref7   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref8   0 0 vref8   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref9   0 0 vref9   seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref10  0 0 vref10  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref11  0 0 vref11  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref12  0 0 vref12  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref13  0 0 vref13  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref14  0 0 vref14  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref15  0 0 vref15  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref16  0 0 vref16  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref17  0 0 vref17  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref18  0 0 vref18  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref19  0 0 vref19  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref20  0 0 vref20  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref21  0 0 vref21  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref22  0 0 vref22  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref23  0 0 vref23  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref24  0 0 vref24  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref25  0 0 vref25  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref26  0 0 vref26  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref27  0 0 vref27  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref28  0 0 vref28  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref29  0 0 vref29  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref
xref30  0 0 vref30  seg seg seg seg seg seg seg seg 0 0 0 0 0 0 0 vdrain estro_ref

* their well junctions
xwell1  0 vref1   vdrain estro_wells
xwell2  0 vref2   vdrain estro_wells
xwell3  0 vref3   vdrain estro_wells
xwell4  0 vref4   vdrain estro_wells
xwell5  0 vref5   vdrain estro_wells
xwell6  0 vref6   vdrain estro_wells
xwell7  0 vref7   vdrain estro_wells
xwell8  0 vref8   vdrain estro_wells
xwell9  0 vref9   vdrain estro_wells
xwell10 0 vref10  vdrain estro_wells
xwell11 0 vref11  vdrain estro_wells
xwell12 0 vref12  vdrain estro_wells
xwell13 0 vref13  vdrain estro_wells
xwell14 0 vref14  vdrain estro_wells
xwell15 0 vref15  vdrain estro_wells
xwell16 0 vref16  vdrain estro_wells
xwell17 0 vref17  vdrain estro_wells
xwell18 0 vref18  vdrain estro_wells
xwell19 0 vref19  vdrain estro_wells
xwell20 0 vref20  vdrain estro_wells
xwell21 0 vref21  vdrain estro_wells
xwell22 0 vref22  vdrain estro_wells
xwell23 0 vref23  vdrain estro_wells
xwell24 0 vref24  vdrain estro_wells
xwell25 0 vref25  vdrain estro_wells
xwell26 0 vref26  vdrain estro_wells
xwell27 0 vref27  vdrain estro_wells
xwell28 0 vref28  vdrain estro_wells
xwell29 0 vref29  vdrain estro_wells
xwell30 0 vref30  vdrain estro_wells

.control
setseed 1
mc_source
op
let samples = 30
let values = vector(samples)
let k = 0
while k < samples
  let index = k + 1
  let values[k] = v(vref$&index)
  let k = k + 1
end
let vref_mean = mean(values)
let vref_sigma_mv = 1000 * sqrt(mean((values - vref_mean)^2))
let vref_sigma_pct = 100 * vref_sigma_mv / 1000 / vref_mean
let vref_min = vecmin(values)
let vref_max = vecmax(values)
echo "vref_mean_v = $&vref_mean"
echo "vref_sigma_mv = $&vref_sigma_mv"
echo "vref_sigma_pct = $&vref_sigma_pct"
echo "vref_min_v = $&vref_min"
echo "vref_max_v = $&vref_max"
.endc
.end
