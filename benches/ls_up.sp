* estro_lsup: levels, delays and idle current against VDDA
* ------------------------------------------------------------------------------
* ls_up.sp  Up shifter bench
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../cells/estro_lsup.spice
.temp 27

.param vcore = 1.8
.param vdda  = 3.3
.param edge  = 5n

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

Vcore     vcore     0 {vcore}
Vcore_dut vcore_dut 0 {vcore}
Vdda      vdda      0 {vdda}
Vss       vss       0 0

Vin in_src 0 pwl(0 0 1u 0 {1u+edge} {vcore} 3u {vcore} {3u+edge} 0)
Xin_drv in_src vss vss vcore vcore in sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

Xdut vcore_dut vdda vss in out out_n estro_lsup

* next stage: a 5 V switch gate on each output, with wire load
Xload_p  y   out   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_n  y   out   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_pb y_n out_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_nb y_n out_n vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_in    in    0 5f
Cw_out   out   0 20f
Cw_out_n out_n 0 20f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.tran 1n 5u

.control
save in out out_n vcore vdda#branch vcore_dut#branch
let errors = 0
foreach supply 1.8 3.3 3.6
  alterparam vdda = $supply
  reset
  run
  let top = $supply
  let mid = $supply/2
  let mid_core = v(vcore)[0]/2
  meas tran high_out   find v(out)   at=2.9u
  meas tran high_out_n find v(out_n) at=2.9u
  meas tran low_out    find v(out)   at=4.9u
  meas tran low_out_n  find v(out_n) at=4.9u
  meas tran delay_rise trig v(in) val=$&mid_core rise=1 targ v(out) val=mid rise=1
  meas tran delay_fall trig v(in) val=$&mid_core fall=1 targ v(out) val=mid fall=1
  meas tran iq_vdda_high  avg i(vdda)      from=2.5u to=2.9u
  meas tran iq_vdda_low   avg i(vdda)      from=4.5u to=4.9u
  meas tran iq_vcore_high avg i(vcore_dut) from=2.5u to=2.9u
  meas tran iq_vcore_low  avg i(vcore_dut) from=4.5u to=4.9u
  if high_out < 0.95*top
    let errors = errors + 1
  end
  if high_out_n > 0.05*top
    let errors = errors + 1
  end
  if low_out > 0.05*top
    let errors = errors + 1
  end
  if low_out_n < 0.95*top
    let errors = errors + 1
  end
  echo "lsup at VDDA $supply V"
  let delay_rise_ns = delay_rise*1e9
  let delay_fall_ns = delay_fall*1e9
  let iq_vdda_na  = -1e9*(iq_vdda_high + iq_vdda_low)/2
  let iq_vcore_na = -1e9*(iq_vcore_high + iq_vcore_low)/2
  print delay_rise_ns delay_fall_ns iq_vdda_na iq_vcore_na
end
print errors
let lsup_errors = errors
print lsup_errors
.endc

.end
