* ESTRO divider: static tap ratio of one mismatch sample
* ------------------------------------------------------------------------------
* div_mismatch.sp  estro_div ratio at the 2.64 V trip, 27 C
* ------------------------------------------------------------------------------
.option rshunt=3e14

* LVL 1 controls, COLD clear, follower biased
vsup  vsup 0 dc 2.64
rsup  vsup vdda 1
vbias vbias 0 dc 3.3
ibn   vbias ibn dc 25n
xnb   ibn ibn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbyp1 0    byp_n1 5k
rbyp2 vdda byp_n2 5k
rbyp3 vdda byp_n3 5k
rbyp4 vdda byp_n4 5k
rcold 0    cold   5k
rpd   0    pd_h   5k

xdiv  vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div
cwire tap 0 6f

.control
op
let ratio_err_pct = 100 * (v(tap) / v(vdda) * 11 / 2 - 1)
echo "ratio_err_pct = $&ratio_err_pct"
quit
.endc
.end
