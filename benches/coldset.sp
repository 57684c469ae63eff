* ESTRO divider: TAP step when COLD sets at a steady VDDA
* ------------------------------------------------------------------------------
* coldset.sp  Cb and Cff engagement and release at 2.7 V, 2.64 V level
* ------------------------------------------------------------------------------
* The divider alone, with IBN and its controls from bench sources. COLD sets
* at 20 us, as when the chip cools at a healthy VDDA, and clears at 60 us.
.include $ROOT/benches/div_nodeset_270_lvl1.spice

* supply and bias
vsup  vsup     0 dc 2.7
rsup  vsup     vdda 1
vbias vbias    0 dc 3.3
ibn   vbias    ibn dc 25n
xnb   ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LVL 1 controls through a source impedance
vbyp1 b1 0 dc 0
vbyp2 b2 0 dc 2.7
vbyp3 b3 0 dc 2.7
vbyp4 b4 0 dc 2.7
vcold c1 0 pwl(0 0 20u 0 20.005u 2.7 60u 2.7 60.005u 0)
vpd   p1 0 dc 0
rbyp1 b1 byp_n1 5k
rbyp2 b2 byp_n2 5k
rbyp3 b3 byp_n3 5k
rbyp4 b4 byp_n4 5k
rcold c1 cold   5k
rpd   p1 pd_h   5k

xdiv  vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div

* wire and comparator input
rwire tap tap_in 10
cwire tap_in 0 30f

.save v(tap)
.tran 0.05u 80u 0 0.1u
.meas tran tap_before find v(tap) at=19.9u
.meas tran tap_low    min  v(tap) from=20u to=40u
.meas tran tap_high   max  v(tap) from=20u to=40u
.meas tran tap_after  find v(tap) at=40u
.meas tran cold_step_mv param='1000*max(abs(tap_low-tap_before),abs(tap_high-tap_before))'
.meas tran tap_set    find v(tap) at=59.9u
.meas tran clear_low  min  v(tap) from=60u to=80u
.meas tran clear_high max  v(tap) from=60u to=80u
.meas tran cold_clear_step_mv param='1000*max(abs(clear_low-tap_set),abs(clear_high-tap_set))'
.end
