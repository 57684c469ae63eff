* ------------------------------------------------------------------------------
* bias_cold.sp  COLD set and clear temperatures of estro_bias
* ------------------------------------------------------------------------------
* Two copies at each temperature: one preset warm (finds the set point on
* cooling), one preset cold (finds the clear point on warming). The presets
* are held through the operating point and released in the transient.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_bias.spice
.temp 27
.option method=gear reltol=1e-4 gmin=1e-14 itl1=1000 itl6=500

* ------------------------------------------------------------------------------
* Supplies and devices under test
* ------------------------------------------------------------------------------
vdda vdda 0 dc 3.3
vpd  pd   0 dc 0

xwarm vdda 0 pd ibn_w cold_w ok_w vdrain_w pwrup_w estro_bias
xcold vdda 0 pd ibn_c cold_c ok_c vdrain_c pwrup_c estro_bias

* Loads: comparator mirror gates, divider gate, reference drain
cibn_w  ibn_w    0 50f
cibn_c  ibn_c    0 50f
ccold_w cold_w   0 20f
ccold_c cold_c   0 20f
cok_w   ok_w     0 20f
cok_c   ok_c     0 20f
rdr_w   vdrain_w 0 24meg
rdr_c   vdrain_c 0 24meg

* ------------------------------------------------------------------------------
* Presets (bias running, latch state)
* ------------------------------------------------------------------------------
.ic v(xwarm.vn)=0.74 v(xwarm.vp)=2.33 v(xwarm.vs)=0.08 v(xwarm.ok)=3.3 v(xwarm.cold_s)=0
.ic v(xcold.vn)=0.74 v(xcold.vp)=2.33 v(xcold.vs)=0.08 v(xcold.ok)=3.3 v(xcold.cold_s)=3.3

* ------------------------------------------------------------------------------
* Temperature loop
* ------------------------------------------------------------------------------
.control
save v(cold_w) v(cold_c)
let tstart = -40
let tstop  = 40
let count  = tstop - tstart + 1
let setw   = vector(count)
let setc   = vector(count)
let k = 0
while k < count
  let tk = tstart + k
  set temp = $&tk
  tran 0.5u 200u
  let last = length(v(cold_w)) - 1
  let setw[k] = v(cold_w)[last] gt 1.65
  let setc[k] = v(cold_c)[last] gt 1.65
  destroy all
  let k = k + 1
end

* Set point: highest temperature where the warm copy sets
let tset = tstart - 1
let tclr = tstart - 1
let k = 0
while k < count
  if setw[k] gt 0.5
    let tset = tstart + k
  end
  if setc[k] gt 0.5
    let tclr = tstart + k
  end
  let k = k + 1
end
let cold_set_c    = tset + 0.5
let cold_clear_c  = tclr + 0.5
let cold_hyst_k   = tclr - tset
let cold_at_m40   = setw[0]
let clear_at_27   = 1 - setc[67]
echo "cold_set_c = $&cold_set_c"
echo "cold_clear_c = $&cold_clear_c"
echo "cold_hyst_k = $&cold_hyst_k"
echo "cold_set_at_m40 = $&cold_at_m40"
echo "cold_clear_at_27 = $&clear_at_27"
.endc
.end
