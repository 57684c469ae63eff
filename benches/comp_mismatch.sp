* ------------------------------------------------------------------------------
* comp_mismatch.sp  estro_comp input offset from kit mismatch
* ------------------------------------------------------------------------------
* Each sample re-sources the deck (mc_source) for a new mismatch draw with a
* fixed seed. The offset is the midpoint of the rising and falling trips on a
* 0.1 mV/us triangle, with the step held to 0.5 us so the crossing is exact.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/estro_bias.spice
.include ../cells/estro_comp.spice
.temp 27

* ------------------------------------------------------------------------------
* Stimulus and devices under test
* ------------------------------------------------------------------------------
vdda  vdda  0 pwl(0 0 50u 3.3)
vpd   pd_h  0 dc 0
vinp  inp_src 0 pwl(0 0.42 100u 0.42 700u 0.48 1300u 0.42)
vinn  inn_src 0 dc 0.45
rinp  inp_src inp 1meg
rinn  inn_src inn 1meg

xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias
xcomp vdda 0 inp inn ibn pd_h bias_ok dec_h estro_comp

cinp  inp     0 1p
cinn  inn     0 100f
cibn  ibn     0 50f
cdec  dec_h   0 30f
rdr   vdrain  0 24meg

* ------------------------------------------------------------------------------
* Sample loop
* ------------------------------------------------------------------------------
.control
setseed 1
let samples = 30
let offsets = vector(samples)
let hysts   = vector(samples)
let k = 0
while k < samples
  save v(inp) v(inn) v(dec_h)
  tran 0.5u 1300u 0 0.5u
  let vin  = v(inp) - v(inn)
  let half = v(dec_h) - 1.65
  meas tran t_rise when half=0 rise=1 td=100u
  meas tran t_fall when half=0 fall=1 td=700u
  meas tran v_rise find vin at=t_rise
  meas tran v_fall find vin at=t_fall
  let offsets[k] = (v_rise + v_fall) / 2
  let hysts[k]   = v_rise - v_fall
  destroy all
  let k = k + 1
  if k < samples
    mc_source
  end
end
let mean_os  = mean(offsets)
let sigma_os = sqrt(mean((offsets - mean_os)^2)) * 1000
let mean_hy  = mean(hysts) * 1000
let sigma_hy = sqrt(mean((hysts - mean(hysts))^2)) * 1000
let max_os   = vecmax(abs(offsets)) * 1000
echo "offset_sigma_mv = $&sigma_os"
echo "offset_max_mv = $&max_os"
echo "hyst_mean_mv = $&mean_hy"
echo "hyst_sigma_mv = $&sigma_hy"
.endc
.end
