* estro_release in d_cosim: test mode, brown-out, release, PD pulse
* ------------------------------------------------------------------------------
* cosim_demo.sp  Release logic co-simulated in Icarus
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27

.param vcore  = 1.8
.param period = {1/32768}
.param edge   = 5n
.param half   = {vcore/2}

* ------------------------------------------------------------------------------
* Stimulus timing, in clock periods
* ------------------------------------------------------------------------------

.param t_up     = 100u
.param t_test   = {25.2*period}
.param t_brown  = {40.5*period}
.param t_back   = {45.8*period}
.param t_pd     = {8243.3*period}
.param t_pd_end = {8246.4*period}
.param t_bias   = {t_pd_end + 50n}
.param t_ok     = {8254.6*period}
.param t_stop   = {8262*period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcore vcore 0 {vcore}
Vss   vss   0 0

* ------------------------------------------------------------------------------
* Pin drivers
* ------------------------------------------------------------------------------

Vclk  clk_src  0 pulse(0 {vcore} 10u {edge} {edge} {period/2-edge} {period})
Vdec  dec_src  0 pwl(0 0 {t_up} 0 {t_up+edge} {vcore}
+                    {t_brown} {vcore} {t_brown+edge} 0
+                    {t_back} 0 {t_back+edge} {vcore}
+                    {t_bias} {vcore} {t_bias+edge} 0
+                    {t_ok} 0 {t_ok+edge} {vcore})
Vok   ok_src   0 pwl(0 0 {t_up} 0 {t_up+edge} {vcore})
Vtest test_src 0 pwl(0 {vcore} {t_test} {vcore} {t_test+edge} 0)
Vpd   pd_src   0 pwl(0 {vcore} 20u {vcore} {20u+edge} 0
+                    {t_pd} 0 {t_pd+edge} {vcore}
+                    {t_pd_end} {vcore} {t_pd_end+edge} 0)

Xclk_drv  clk_src  vss vss vcore vcore clk   sky130_fd_sc_hd__buf_1
Xdec_drv  dec_src  vss vss vcore vcore dec_l sky130_fd_sc_hd__buf_1
Xtest_drv test_src vss vss vcore vcore test  sky130_fd_sc_hd__buf_1
Xpd_drv   pd_src   vss vss vcore vcore pd    sky130_fd_sc_hd__buf_1
Xok_drv   ok_src   vss vss vcore vcore ok    sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Release logic in Icarus
* ------------------------------------------------------------------------------

* A single threshold avoids the bridge's unknown band, which Verilog would
* take as two rising edges of CLK
Abridge_in [clk dec_l test pd ok] [d_clk d_dec_l d_test d_pd d_ok] bridge_in
.model bridge_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)

* The path is relative to build/work/logic, where the deck is run
Arelease [d_clk d_dec_l d_test d_pd d_ok] [d_resetn] estro_release
.model estro_release d_cosim simulation="ivlng" sim_args=["../../rtl/estro_release.vvp"]

Abridge_out [d_resetn] [resetn_drv] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vcore} out_undef={half} t_rise=1n t_fall=1n)

Xres_drv  resetn_drv vss vss vcore vcore resetn   sky130_fd_sc_hd__buf_1
Xres_load resetn     vss vss vcore vcore resetn_y sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cw_clk    clk      0 10f
Cw_dec    dec_l    0 10f
Cw_test   test     0 10f
Cw_pd     pd       0 10f
Cw_ok     ok       0 10f
Cw_resetn resetn   0 10f
Cw_load   resetn_y 0 5f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

* XSPICE lowers trtol to 1 when A devices are present. Setting it back to 7
* cuts the time points by a third and leaves the release count unchanged.
.option xtrtol=7
.tran 2u {t_stop}

.control
save clk dec_l test pd resetn
run

let p = 1/32768
let half = 0.9

meas tran t_dec_first when v(dec_l)=half rise=1
meas tran t_res_first when v(resetn)=half rise=1
meas tran t_dec_brown when v(dec_l)=half fall=1
meas tran t_res_brown when v(resetn)=half fall=1
meas tran t_dec_back  when v(dec_l)=half rise=2
meas tran t_res_back  when v(resetn)=half rise=2
meas tran resetn_min_test min v(resetn) from=0.77m  to=1.2m
meas tran resetn_min_pd   min v(resetn) from=251.55m to=252.1m

let test_follow_ns  = (t_res_first - t_dec_first)*1e9
let assert_delay_ns = (t_res_brown - t_dec_brown)*1e9
let release_clocks  = (t_res_back - t_dec_back)/p

print test_follow_ns
print resetn_min_test
print assert_delay_ns
print release_clocks
print resetn_min_pd
rusage tranpoints
rusage trantime
.endc

.end
