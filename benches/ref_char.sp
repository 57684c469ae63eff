* ------------------------------------------------------------------------------
* ref_char.sp  estro_ref against code, temperature and supply
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/estro_ref.spice
.include ../../cells/estro_wells.spice
.include ../../cells/estro_bias.spice

.temp 27
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdda    vdda    0       dc 3.3
vpd     pd_src  0       dc 0
rpd     pd_src  pd_h    1k

* segment controls at VCORE, through the decoder's output resistance
vs1     s1      0       dc 0
vs2     s2      0       dc 0
vs3     s3      0       dc 0
vs4     s4      0       dc 0
vs5     s5      0       dc 0
vs6     s6      0       dc 0
vs7     s7      0       dc 0
vs8     s8      0       dc 0
vs9     s9      0       dc 0
vs10    s10     0       dc 0
vs11    s11     0       dc 0
vs12    s12     0       dc 0
vs13    s13     0       dc 0
vs14    s14     0       dc 0
vs15    s15     0       dc 0
rs1     s1      seg1    5k
rs2     s2      seg2    5k
rs3     s3      seg3    5k
rs4     s4      seg4    5k
rs5     s5      seg5    5k
rs6     s6      seg6    5k
rs7     s7      seg7    5k
rs8     s8      seg8    5k
rs9     s9      seg9    5k
rs10    s10     seg10   5k
rs11    s11     seg11   5k
rs12    s12     seg12   5k
rs13    s13     seg13   5k
rs14    s14     seg14   5k
rs15    s15     seg15   5k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* xref is fed by the bias block. xfix is an equal copy on a drain held at the
* bias block's 27 C value, to separate VDRAIN's share of the drift.
xbias   vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias
vimeas  vdrain  vdrain_ref  dc 0
xref    vdda 0 vref seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13
+       seg14 seg15 vdrain_ref estro_ref
xwell   0 vref vdrain_ref estro_wells

vfix    fix_src 0       dc 1.2
rfix    fix_src vdrain_fix 10k
xfix    vdda 0 vref_fix seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12
+       seg13 seg14 seg15 vdrain_fix estro_ref
xwfix   0 vref_fix vdrain_fix estro_wells

* loads: comparator input and wire, comparator and divider bias
cwire   vref    0       50f
cfix    vref_fix 0      50f
cibn    ibn     0       100f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vref) v(vref_fix) v(vdrain) i(vimeas) v(bias_ok)
let vcore = 1.8
let vidle = 3.3
alter vdda dc = $&vidle

* codes at 27 C
let vrefs = vector(16)
let code = 0
while code < 16
  let segment = 1
  while segment < 16
    let level = vcore * (segment <= code)
    alter vs$&segment dc = $&level
    let segment = segment + 1
  end
  op
  let vrefs[code] = v(vref)
  let code = code + 1
end
let steps = vector(15)
let nearest = 0
let index = 0
while index < 15
  let steps[index] = 1000 * (vrefs[index + 1] - vrefs[index])
  if abs(vrefs[index + 1] - 0.48) < abs(vrefs[nearest] - 0.48)
    let nearest = index + 1
  end
  let index = index + 1
end
let vcode0 = vrefs[0]
let vcode8 = vrefs[8]
let vcode15 = vrefs[15]
let vnear = vrefs[nearest]
let step_mean = 1000 * (vrefs[15] - vrefs[0]) / 15
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span_low = 100 * (vrefs[0] / vrefs[8] - 1)
let span_high = 100 * (vrefs[15] / vrefs[8] - 1)
echo "vref_code0_v = $&vcode0"
echo "vref_27c_v = $&vcode8"
echo "vref_code15_v = $&vcode15"
echo "step_mean_mv = $&step_mean"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "span_low_pct = $&span_low"
echo "span_high_pct = $&span_high"
echo "code_480 = $&nearest"
set nearest = $&nearest
echo "vref_code_480_v = $&vnear"
print steps

* code 8 operating point
let segment = 1
while segment < 16
  let level = vcore * (segment <= 8)
  alter vs$&segment dc = $&level
  let segment = segment + 1
end
op
let vdrain27 = v(vdrain)
let iref27 = 1e9 * i(vimeas)
let ok27 = v(bias_ok)
echo "vdrain_27c_v = $&vdrain27"
echo "iref_na = $&iref27"
echo "bias_ok_v = $&ok27"
alter vfix dc = $&vdrain27

* temperature at the ends, at code 8 and at the code nearest 0.48 V
foreach pick 0 15 8 $nearest
  let segment = 1
  while segment < 16
    let level = vcore * (segment <= $pick)
    alter vs$&segment dc = $&level
    let segment = segment + 1
  end
  dc temp -40 85 5
  let vcold = v(vref)[0]
  let vroom = v(vref)[13]
  let vhot = v(vref)[25]
  let cold_pct = 100 * (vcold / vroom - 1)
  let hot_pct = 100 * (vhot / vroom - 1)
  let tc = 1e6 * (vhot - vcold) / 125
  let tc_fix = 1e6 * (v(vref_fix)[25] - v(vref_fix)[0]) / 125
  let tc_drain = tc - tc_fix
  let drain_drift = 1000 * (v(vdrain)[25] - v(vdrain)[0]) / 125
  let icold = 1e9 * i(vimeas)[0]
  let ihot = 1e9 * i(vimeas)[25]
  echo "code$pick vref_m40c_v = $&vcold"
  echo "code$pick vref_27c_v = $&vroom"
  echo "code$pick vref_85c_v = $&vhot"
  echo "code$pick vref_m40c_pct = $&cold_pct"
  echo "code$pick vref_85c_pct = $&hot_pct"
  echo "code$pick vref_tc_uv_per_k = $&tc"
  echo "code$pick vref_tc_fixed_drain_uv_per_k = $&tc_fix"
  echo "code$pick vdrain_share_uv_per_k = $&tc_drain"
  echo "code$pick vdrain_tc_mv_per_k = $&drain_drift"
  echo "code$pick iref_m40c_na = $&icold"
  echo "code$pick iref_85c_na = $&ihot"
  set tc_$pick = $&tc_fix
  set tcb_$pick = $&tc
  set v27_$pick = $&vroom
end

* zero-TC voltage, interpolated between codes 0 and 15 on the fixed drain and
* with the bias block's drain
let tc_low = $tc_0
let tc_high = $tc_15
let v_low = $v27_0
let v_high = $v27_15
let vzero = v_low - tc_low * (v_high - v_low) / (tc_high - tc_low)
let tcb_low = $tcb_0
let tcb_high = $tcb_15
let vzero_bias = v_low - tcb_low * (v_high - v_low) / (tcb_high - tcb_low)
let tc_per_mv = (tc_high - tc_low) / (1000 * (v_high - v_low))
echo "vzero_fixed_drain_v = $&vzero"
echo "vzero_with_bias_v = $&vzero_bias"
echo "tc_per_mv_above_v0_uv_per_k = $&tc_per_mv"

* supply, with VDRAIN from the bias block, at code 8
let segment = 1
while segment < 16
  let level = vcore * (segment <= 8)
  alter vs$&segment dc = $&level
  let segment = segment + 1
end
foreach celsius -40 27 85
  set temp = $celsius
  dc vdda 1.8 3.6 0.05
  let line = 1000 * (v(vref)[36] - v(vref)[0]) / 1.8
  let slope = 1000 * deriv(v(vref))
  let line_max = vecmax(abs(slope))
  let drain_line = (v(vdrain)[36] - v(vdrain)[0]) / 1.8
  let vdrain18 = v(vdrain)[0]
  let vref18 = v(vref)[0]
  echo "at$celsius vref_line_mv_per_v = $&line"
  echo "at$celsius vref_line_max_mv_per_v = $&line_max"
  echo "at$celsius vdrain_line_v_per_v = $&drain_line"
  echo "at$celsius vdrain_1v8_v = $&vdrain18"
  echo "at$celsius vref_1v8_v = $&vref18"
end

* drain sensitivity on the fixed copy
set temp = 27
dc vfix 1.0 1.6 0.02
let drain = 1000 * (v(vref_fix)[20] - v(vref_fix)[10]) / 0.2
echo "dvref_dvdrain_mv_per_v = $&drain"
.endc
.end
