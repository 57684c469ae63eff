* estro_lvldec and estro_trimdec: every code against its truth table
* ------------------------------------------------------------------------------
* dec_walk.sp  Decoder code walk
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../cells/estro_lvldec.spice
.include ../../../cells/estro_trimdec.spice
.include ../../../cells/estro_lsup.spice
.temp 27

.param vcore = 1.8
.param vdda  = 3.3
.param edge  = 5n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcore vcore 0 {vcore}
Vdda  vdda  0 {vdda}
Vss   vss   0 0

* ------------------------------------------------------------------------------
* Binary count, one code a microsecond
* ------------------------------------------------------------------------------

Vb0 b0_src 0 pulse(0 {vcore} 1u {edge} {edge} {1u-edge} 2u)
Vb1 b1_src 0 pulse(0 {vcore} 2u {edge} {edge} {2u-edge} 4u)
Vb2 b2_src 0 pulse(0 {vcore} 4u {edge} {edge} {4u-edge} 8u)
Vb3 b3_src 0 pulse(0 {vcore} 8u {edge} {edge} {8u-edge} 16u)

Xb0_drv b0_src vss vss vcore vcore b0 sky130_fd_sc_hd__buf_1
Xb1_drv b1_src vss vss vcore vcore b1 sky130_fd_sc_hd__buf_1
Xb2_drv b2_src vss vss vcore vcore b2 sky130_fd_sc_hd__buf_1
Xb3_drv b3_src vss vss vcore vcore b3 sky130_fd_sc_hd__buf_1

Cw_b0 b0 0 20f
Cw_b1 b1 0 20f
Cw_b2 b2 0 20f
Cw_b3 b3 0 20f

* ------------------------------------------------------------------------------
* Decoders
* ------------------------------------------------------------------------------

Xlvl  vcore vss b0 b1 b2 sel1 sel2 sel3 sel4 estro_lvldec
Xtrim vcore vss b0 b1 b2 b3
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 estro_trimdec

* ------------------------------------------------------------------------------
* Loads: one up shifter an output, with wire
* ------------------------------------------------------------------------------

Xls_sel1 vcore vdda vss sel1 byp1 byp_n1 estro_lsup
Xls_sel2 vcore vdda vss sel2 byp2 byp_n2 estro_lsup
Xls_sel3 vcore vdda vss sel3 byp3 byp_n3 estro_lsup
Xls_sel4 vcore vdda vss sel4 byp4 byp_n4 estro_lsup
Xls_t1  vcore vdda vss t1  seg1  seg_n1  estro_lsup
Xls_t2  vcore vdda vss t2  seg2  seg_n2  estro_lsup
Xls_t3  vcore vdda vss t3  seg3  seg_n3  estro_lsup
Xls_t4  vcore vdda vss t4  seg4  seg_n4  estro_lsup
Xls_t5  vcore vdda vss t5  seg5  seg_n5  estro_lsup
Xls_t6  vcore vdda vss t6  seg6  seg_n6  estro_lsup
Xls_t7  vcore vdda vss t7  seg7  seg_n7  estro_lsup
Xls_t8  vcore vdda vss t8  seg8  seg_n8  estro_lsup
Xls_t9  vcore vdda vss t9  seg9  seg_n9  estro_lsup
Xls_t10 vcore vdda vss t10 seg10 seg_n10 estro_lsup
Xls_t11 vcore vdda vss t11 seg11 seg_n11 estro_lsup
Xls_t12 vcore vdda vss t12 seg12 seg_n12 estro_lsup
Xls_t13 vcore vdda vss t13 seg13 seg_n13 estro_lsup
Xls_t14 vcore vdda vss t14 seg14 seg_n14 estro_lsup
Xls_t15 vcore vdda vss t15 seg15 seg_n15 estro_lsup

Cw_sel1 sel1 0 10f
Cw_sel2 sel2 0 10f
Cw_sel3 sel3 0 10f
Cw_sel4 sel4 0 10f
Cw_t1  t1  0 10f
Cw_t2  t2  0 10f
Cw_t3  t3  0 10f
Cw_t4  t4  0 10f
Cw_t5  t5  0 10f
Cw_t6  t6  0 10f
Cw_t7  t7  0 10f
Cw_t8  t8  0 10f
Cw_t9  t9  0 10f
Cw_t10 t10 0 10f
Cw_t11 t11 0 10f
Cw_t12 t12 0 10f
Cw_t13 t13 0 10f
Cw_t14 t14 0 10f
Cw_t15 t15 0 10f

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.tran 2n 16u

.control
save vcore sel1 sel2 sel3 sel4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ seg1 seg8 seg15 byp_n1 byp_n4
run
let half = v(vcore)[0]/2
let trimdec_errors = 0
let lvldec_errors = 0

* sampled late in each code window, after the shifters have settled
let code = 0
while code < 16
  let when = (code + 0.8)*1u
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(t$k) at=$&when
    let high = level gt half
    let want = code ge $k
    if high ne want
      echo "trimdec: code $&code T$k wrong"
      let trimdec_errors = trimdec_errors + 1
    end
  end
  let lvl = code - 8*floor(code/8)
  foreach k 1 2 3 4
    meas tran level find v(sel$k) at=$&when
    let high = level gt half
    let want = lvl eq $k
    if high ne want
      echo "lvldec: code $&lvl SEL$k wrong"
      let lvldec_errors = lvldec_errors + 1
    end
  end
  let code = code + 1
end

print lvldec_errors
print trimdec_errors
.endc

.end
