* ESTRO hold follower: loop gain with the held plates as load
* ------------------------------------------------------------------------------
* loop.sp  estro_hold stability, Middlebrook double injection
* ------------------------------------------------------------------------------
* The follower at VDDA = {vdda}, biased by estro_bias, IN at the tap voltage, loaded by every
* plate that the divider holds while COLD is clear, each through its own hold
* switch, and by the native clamp. The loop is broken between OUT and FB.
.param vzac = 1
.param izac = 0

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------
vsup  vsup  0 dc {vdda}
rsup  vsup  vdda 1
vcore vcore 0 dc {vdd}

* IBN from the bias block, enabled through the PD shifter as in the macro
vpd   pd_src 0 dc 0
rpd   pd_src pd 1k
xlspd vcore vdda 0 pd pd_h pd_hn estro_lsup
xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias
vin   vin_src 0 dc 0.48
rin   vin_src in 100k

* ------------------------------------------------------------------------------
* Follower and probe
* ------------------------------------------------------------------------------
* vz carries the voltage injection, iz the current injection into OUT
xhold vdda 0 in out fb ibn estro_hold
vz    fb  out dc 0 ac {vzac}
iz    0   out dc 0 ac {izac}

* ------------------------------------------------------------------------------
* Held plates
* ------------------------------------------------------------------------------
xcl   out 0 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cb, 75 units
xspb   pb   vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_1  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_2  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_3  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_4  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_5  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_6  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_7  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_8  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_9  0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_10 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_11 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_12 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_13 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_14 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_15 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_16 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_17 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_18 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_19 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_20 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_21 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_22 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_23 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_24 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_25 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_26 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_27 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_28 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_29 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_30 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_31 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_32 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_33 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_34 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_35 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_36 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_37 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_38 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_39 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_40 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_41 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_42 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_43 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_44 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_45 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_46 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_47 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_48 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_49 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_50 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_51 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_52 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_53 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_54 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_55 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_56 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_57 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_58 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_59 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_60 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_61 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_62 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_63 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_64 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_65 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_66 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_67 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_68 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_69 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_70 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_71 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_72 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_73 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_74 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xpb_75 0    pb   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 12, 16 units
xsp12  p12  vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12_1  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_2  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_3  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_4  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_5  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_6  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_7  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_8  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_9  vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_10 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_11 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_12 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_13 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_14 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_15 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp12_16 vdda p12  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 11, 18 units
xsp11  p11  vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp11_1  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_2  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_3  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_4  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_5  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_6  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_7  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_8  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_9  vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_10 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_11 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_12 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_13 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_14 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_15 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_16 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_17 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp11_18 vdda p11  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 10, 20 units
xsp10  p10  vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp10_1  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_2  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_3  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_4  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_5  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_6  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_7  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_8  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_9  vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_10 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_11 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_12 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_13 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_14 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_15 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_16 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_17 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_18 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_19 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp10_20 vdda p10  sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 9, 23 units
xsp9   p9   vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp9_1  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_2  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_3  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_4  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_5  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_6  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_7  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_8  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_9  vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_10 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_11 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_12 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_13 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_14 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_15 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_16 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_17 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_18 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_19 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_20 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_21 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_22 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp9_23 vdda p9   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* Cff, T = 8, 27 units
xsp8   p8   vdda out 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp8_1  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_2  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_3  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_4  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_5  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_6  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_7  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_8  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_9  vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_10 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_11 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_12 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_13 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_14 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_15 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_16 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_17 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_18 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_19 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_20 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_21 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_22 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_23 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_24 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_25 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_26 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xp8_27 vdda p8   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

.control
save v(in) v(out) v(fb) vz#branch
op
let offset = 1000 * (v(out) - v(in))
echo "follower_offset_mv = $&offset"

* voltage injection, then current injection
ac dec 20 1 100meg
alterparam vzac = 0
alterparam izac = 1
reset
ac dec 20 1 100meg

* Tv = -v(out)/v(fb); Ti = -i(driver)/i(load) with the injected current of 1
let tv = -ac1.v(out) / ac1.v(fb)
let iload = -ac2.vz#branch
let ti = 1 / iload - 1
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopph = 180 / pi * cph(loop)
let dc_gain_db = db(loopmag[0])
echo "loop_dc_gain_db = $&dc_gain_db"

* unity-gain crossing, interpolated in log frequency
let freq = real(ac1.frequency)
let count = length(loopmag)
let k = 1
let ugf = 0
let pm = 0
while k < count
  if loopmag[k] < 1
    if loopmag[k - 1] >= 1
      let share = ln(loopmag[k - 1]) / (ln(loopmag[k - 1]) - ln(loopmag[k]))
      let ugf = exp(ln(freq[k - 1]) + share * (ln(freq[k]) - ln(freq[k - 1])))
      let pm = 180 + loopph[k - 1] + share * (loopph[k] - loopph[k - 1])
    end
  end
  let k = k + 1
end
echo "unity_gain_hz = $&ugf"
echo "phase_margin_deg = $&pm"
quit
.endc
.end
