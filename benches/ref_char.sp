* ------------------------------------------------------------------------------
* ref_char.sp  estro_ref against code, temperature and supply
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/estro_ref.spice

.param code = 8
.temp 27

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* VDRAIN comes from a source here; estro_bias will feed it in the top level.
vdda    vdda    0       dc 3.3
vdrsrc  vdr_src 0       dc 1.2
rdrain  vdr_src vdrain  10k

* segment controls at VDDA level, through the shifter's output resistance
eseg1   s1  0 vdda 0 {code >= 1}
eseg2   s2  0 vdda 0 {code >= 2}
eseg3   s3  0 vdda 0 {code >= 3}
eseg4   s4  0 vdda 0 {code >= 4}
eseg5   s5  0 vdda 0 {code >= 5}
eseg6   s6  0 vdda 0 {code >= 6}
eseg7   s7  0 vdda 0 {code >= 7}
eseg8   s8  0 vdda 0 {code >= 8}
eseg9   s9  0 vdda 0 {code >= 9}
eseg10  s10 0 vdda 0 {code >= 10}
eseg11  s11 0 vdda 0 {code >= 11}
eseg12  s12 0 vdda 0 {code >= 12}
eseg13  s13 0 vdda 0 {code >= 13}
eseg14  s14 0 vdda 0 {code >= 14}
eseg15  s15 0 vdda 0 {code >= 15}
rseg1   s1  seg1  5k
rseg2   s2  seg2  5k
rseg3   s3  seg3  5k
rseg4   s4  seg4  5k
rseg5   s5  seg5  5k
rseg6   s6  seg6  5k
rseg7   s7  seg7  5k
rseg8   s8  seg8  5k
rseg9   s9  seg9  5k
rseg10  s10 seg10 5k
rseg11  s11 seg11 5k
rseg12  s12 seg12 5k
rseg13  s13 seg13 5k
rseg14  s14 seg14 5k
rseg15  s15 seg15 5k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xref vdda 0 vref seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13
+ seg14 seg15 vdrain estro_ref

* wire and comparator input load
cwire vref 0 50f

.control
save v(vref) i(vdrsrc)

* codes at 27 C
let codes = vector(16)
let vrefs = vector(16)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  op
  let vrefs[index] = v(vref)
  let index = index + 1
end
let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = 1000 * (vrefs[index + 1] - vrefs[index])
  let index = index + 1
end
let step_mean = 1000 * (vrefs[15] - vrefs[0]) / 15
let step_pct = 100 * step_mean / 1000 / vrefs[8]
let vcode0 = vrefs[0]
let vcode8 = vrefs[8]
let vcode15 = vrefs[15]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "vref_code0_v = $&vcode0"
echo "vref_27c_v = $&vcode8"
echo "vref_code15_v = $&vcode15"
echo "step_mean_mv = $&step_mean"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "step_pct = $&step_pct"
print steps

* temperature at code 8
alterparam code = 8
reset
dc temp -40 85 1
let vcold = v(vref)[0]
let vroom = v(vref)[67]
let vhot = v(vref)[125]
let tc = 1e6 * (vhot - vcold) / 125
let span = 1000 * (vecmax(v(vref)) - vecmin(v(vref)))
let cold_up = 1000 * (vcold - vroom)
echo "vref_m40c_v = $&vcold"
echo "vref_85c_v = $&vhot"
echo "vref_tc_uv_per_k = $&tc"
echo "vref_span_mv = $&span"
echo "vref_cold_minus_27c_mv = $&cold_up"
let iroom = -1e9 * i(vdrsrc)[67]
let icold = -1e9 * i(vdrsrc)[0]
let ihot = -1e9 * i(vdrsrc)[125]
echo "iref_na = $&iroom"
echo "iref_m40c_na = $&icold"
echo "iref_85c_na = $&ihot"

* supply and drain sensitivity
dc vdda 1.8 3.6 0.05
let line = 1000 * (v(vref)[36] - v(vref)[0]) / 1.8
echo "vref_line_mv_per_v = $&line"
dc vdrsrc 1.0 1.4 0.01
let drain = 1000 * (v(vref)[30] - v(vref)[10]) / 0.2
echo "dvref_dvdrain_mv_per_v = $&drain"
.endc
.end
