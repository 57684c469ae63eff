* ESTRO reference alone: VREF at code 8
* ------------------------------------------------------------------------------
* ref_alone.sp  estro_ref alone: VREF at the untrimmed code
* ------------------------------------------------------------------------------
* VDRAIN comes from 1.2 V through 10 kOhm in place of the bias block's follower.
* Code 8 turns on SEG1 to SEG8 from VCORE through the decoder's 5 kOhm.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/estro_ref.spice
.include ../cells/estro_wells.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdda    vdda    0       {vdda}
vdrain  drain_src 0     1.2
rdrain  drain_src vdrain 10k
von     on      0       {vdd}
voff    off     0       0
rs1     on      seg1    5k
rs2     on      seg2    5k
rs3     on      seg3    5k
rs4     on      seg4    5k
rs5     on      seg5    5k
rs6     on      seg6    5k
rs7     on      seg7    5k
rs8     on      seg8    5k
rs9     off     seg9    5k
rs10    off     seg10   5k
rs11    off     seg11   5k
rs12    off     seg12   5k
rs13    off     seg13   5k
rs14    off     seg14   5k
rs15    off     seg15   5k

xref    vdda 0 vref seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13
+       seg14 seg15 vdrain estro_ref
xwell   0 vref vdrain estro_wells
cwire   vref    0       50f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(vref) v(vdrain)
op
let vref_mv   = 1000 * v(vref)
let vdrain_v  = v(vdrain)
echo "vref_mv = $&vref_mv"
echo "vdrain_v = $&vdrain_v"
.endc
.end
