* ESTRO reference alone: VREF at codes 0, 8 and 15
* ------------------------------------------------------------------------------
* ref_span.sp  estro_ref alone: trim span at codes 0, 8 and 15
* ------------------------------------------------------------------------------
* Three copies of the reference, each with its own VDRAIN from 1.2 V through
* 10 kOhm and its segment gates from VCORE or ground through 5 kOhm.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_ref.spice
.include ../cells/estro_wells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda    vdda    0       {vdda}
vdrain  drain_src 0     1.2
von     on      0       {vdd}
voff    off     0       0

* ------------------------------------------------------------------------------
* Code 0
* ------------------------------------------------------------------------------
rdrain0 drain_src vdrain0 10k
rs0_1  off seg0_1  5k
rs0_2  off seg0_2  5k
rs0_3  off seg0_3  5k
rs0_4  off seg0_4  5k
rs0_5  off seg0_5  5k
rs0_6  off seg0_6  5k
rs0_7  off seg0_7  5k
rs0_8  off seg0_8  5k
rs0_9  off seg0_9  5k
rs0_10 off seg0_10 5k
rs0_11 off seg0_11 5k
rs0_12 off seg0_12 5k
rs0_13 off seg0_13 5k
rs0_14 off seg0_14 5k
rs0_15 off seg0_15 5k
xref0 vdda 0 vref0 seg0_1 seg0_2 seg0_3 seg0_4 seg0_5 seg0_6 seg0_7 seg0_8 seg0_9 seg0_10 seg0_11 seg0_12 seg0_13 seg0_14 seg0_15
+ vdrain0 estro_ref
xwell0 0 vref0 vdrain0 estro_wells
cwire0 vref0 0 50f

* ------------------------------------------------------------------------------
* Code 8
* ------------------------------------------------------------------------------
rdrain8 drain_src vdrain8 10k
rs8_1  on  seg8_1  5k
rs8_2  on  seg8_2  5k
rs8_3  on  seg8_3  5k
rs8_4  on  seg8_4  5k
rs8_5  on  seg8_5  5k
rs8_6  on  seg8_6  5k
rs8_7  on  seg8_7  5k
rs8_8  on  seg8_8  5k
rs8_9  off seg8_9  5k
rs8_10 off seg8_10 5k
rs8_11 off seg8_11 5k
rs8_12 off seg8_12 5k
rs8_13 off seg8_13 5k
rs8_14 off seg8_14 5k
rs8_15 off seg8_15 5k
xref8 vdda 0 vref8 seg8_1 seg8_2 seg8_3 seg8_4 seg8_5 seg8_6 seg8_7 seg8_8 seg8_9 seg8_10 seg8_11 seg8_12 seg8_13 seg8_14 seg8_15
+ vdrain8 estro_ref
xwell8 0 vref8 vdrain8 estro_wells
cwire8 vref8 0 50f

* ------------------------------------------------------------------------------
* Code 15
* ------------------------------------------------------------------------------
rdrain15 drain_src vdrain15 10k
rs15_1  on  seg15_1  5k
rs15_2  on  seg15_2  5k
rs15_3  on  seg15_3  5k
rs15_4  on  seg15_4  5k
rs15_5  on  seg15_5  5k
rs15_6  on  seg15_6  5k
rs15_7  on  seg15_7  5k
rs15_8  on  seg15_8  5k
rs15_9  on  seg15_9  5k
rs15_10 on  seg15_10 5k
rs15_11 on  seg15_11 5k
rs15_12 on  seg15_12 5k
rs15_13 on  seg15_13 5k
rs15_14 on  seg15_14 5k
rs15_15 on  seg15_15 5k
xref15 vdda 0 vref15 seg15_1 seg15_2 seg15_3 seg15_4 seg15_5 seg15_6 seg15_7 seg15_8 seg15_9 seg15_10 seg15_11 seg15_12 seg15_13 seg15_14 seg15_15
+ vdrain15 estro_ref
xwell15 0 vref15 vdrain15 estro_wells
cwire15 vref15 0 50f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vref0) v(vref8) v(vref15)
op
let vref0_mv     = 1000 * v(vref0)
let vref8_mv     = 1000 * v(vref8)
let vref15_mv    = 1000 * v(vref15)
let span_down_pct = 100 * (v(vref0) / v(vref8) - 1)
let span_up_pct   = 100 * (v(vref15) / v(vref8) - 1)
let step_down_mv  = 1000 * (v(vref8) - v(vref0)) / 8
let step_up_mv    = 1000 * (v(vref15) - v(vref8)) / 7
echo "vref0_mv = $&vref0_mv"
echo "vref8_mv = $&vref8_mv"
echo "vref15_mv = $&vref15_mv"
echo "span_down_pct = $&span_down_pct"
echo "span_up_pct = $&span_up_pct"
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
.endc
.end
