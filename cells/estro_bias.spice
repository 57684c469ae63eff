* ------------------------------------------------------------------------------
* estro_bias.spice  Beta-multiplier bias, start-up, COLD, BIAS_OK, VDRAIN
* ------------------------------------------------------------------------------
* Current densities and gate voltages quoted below are from DC sweeps of single
* kit devices (combined models, tt, 27 C unless noted). The unit current I0 is
* 25 nA at tt, 27 C. Junction areas are a device's estimate shared evenly
* over its fingers.
* Every device is written one finger to an instance, as it will be drawn: the
* kit's corner shifts follow an instance's width, not its finger's.

.subckt estro_bias VDDA VSS PD_H IBN COLD BIAS_OK VDRAIN PWRUP

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
Xpdp  pd_n PD_H VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xpdn  pd_n PD_H VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* NMOS unit 2/4 at 12.5 nA/um: Vgs 0.73 V, gm/ID 18 (n = 2.1), ratio 8
Xn1   vn   vn   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xn2_1 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_2 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_3 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_4 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_5 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_6 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_7 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725
Xn2_8 vp   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.0725 ps=4.0725

* PMOS unit 2/4 at 12.5 nA/um: Vsg 0.93 V at tt 27 C, 1.10 V at ss -40 C
Xp1   vp   vp   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp2   vn   vp   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Degeneration, about 2.8 Mohm
Xr    vs   VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=3000

* Power-down clamps
Xpup  vp   pd_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xndn  vn   PD_H VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* START = NOR(ok_b, PD_H) and its inverse
Xsp1  st1  ok_b    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsp2  start PD_H  st1  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsn1  start ok_b    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsn2  start PD_H  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsp3  start_n start VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsn3  start_n start VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* PMOS injector from VDDA into vn, long to limit the kick. A switch from vp
* to vn stacks both diodes and reached 90% of I0 only at 1.72 V at tt.
Xinj  vn   start_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Core ready
* ------------------------------------------------------------------------------
* A half copy of Xp1 against a triple device on the source of Xn2. The
* triple wins 3:1 while the degeneration is small and carries 3/8 of the copy
* at I0, so ok rises near half the settled current. The copy comes from vp,
* the side that lags the injector: an NMOS-side copy let a vp discharge
* through Xn2 fire ok before the loop held, and the core then took 30 us to
* grow back at ss -40 C.
Xp3   ok   vp   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xnd_1 ok   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.1933 ps=2.1933
Xnd_2 ok   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.1933 ps=2.1933
Xnd_3 ok   vn   vs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.1933 ps=2.1933

* Native leak keeps ok low if the core ever stops with ok high
Xnlk  ok   VSS  VSS  VSS  sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xokr  ok   PD_H VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Output buffer
Xop1  ok_n ok   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xon1  ok_n ok   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xop2  ok_b    ok_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xon2  ok_b    ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* IBN
* ------------------------------------------------------------------------------
* Diode unit equal to Xn1, so each 2/4 device in the comparator mirrors I0
Xp4   IBN  vp   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xnb   IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xibr  IBN  PD_H VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* VDRAIN
* ------------------------------------------------------------------------------
* vg = Vsg(PMOS diode) + Vgs(native diode), both at 60 nA/um. The follower
* runs near 5 nA/um at tt, so VDRAIN is the PMOS Vsg plus a PTAT native
* difference. Result 1.14 V at tt 27 C, falling about 1.25 mV/K, which takes
* about 23 uV/K off the reference's PTAT slope.
* The PMOS diode's body is its own source, so VDDA does not reach vg.
Xp5   vg   vp   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xpa   vb   vb   vg   vg   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xnc   vb   vb   VSS  VSS  sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xvgr  vg   PD_H VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Follower 40/2 carries the reference, 220 nA at tt and 2.3 uA at ff, 85 C.
* It stays below 60 nA/um, and L = 2 um keeps DIBL low: VDRAIN moves 12 mV per
* volt of VDDA and VREF at most 0.32 mV per volt at every corner.
Xnf_1 VDDA vg   VDRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.145 ps=20.145
Xnf_2 VDDA vg   VDRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.145 ps=20.145
Xnf_3 VDDA vg   VDRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.145 ps=20.145
Xnf_4 VDDA vg   VDRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.145 ps=20.145

* ------------------------------------------------------------------------------
* COLD
* ------------------------------------------------------------------------------
* Leakage device: native at Vgs = 0, L = 2 um. Its corner spread of the
* threshold (ss about +14 K, ff about -16 K from tt) fits between -40 C and
* 27 C; a pfet_01v8_lvt unit spreads +43 K and -40 K and cannot.
* The PTAT copy (9 nA at 27 C) pulls up and the leak pulls down, so the
* branch never carries more than the copy, even at ff and 85 C.
Xp6   cold_s vp  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xnl_1 cold_s VSS VSS  VSS  sky130_fd_pr__nfet_05v0_nvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
Xnl_2 cold_s VSS VSS  VSS  sky130_fd_pr__nfet_05v0_nvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29

* Hysteresis: a quarter more pull-up while COLD is set, 3 to 4 K. Two
* L = 16 um devices in series, since the kit bins stop at L = 20 um.
Xp7a  cold_m vp  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xp7b  cold_h vp  cold_m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xp8   cold_s cold_n cold_h VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decision buffer
Xcp1  cold_n cold_s VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xcn1  cold_n cold_s VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* COLD hold
* ------------------------------------------------------------------------------
* COLD is latched while PD_H is high or ok_b is low, so the divider keeps its
* capacitive divider as it was through power-down and the restart. The latch
* opens only after a further delay, because after PD the decision node starts
* from wherever the leak left it and needs several us at ss, -40 C to return.

* run = ok_b and not PD_H
Xrp1  run_n ok_b    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xrp2  run_n pd_n    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xrn1  run_n ok_b    rn_m VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrn2  rn_m  pd_n    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delay: a copy of Xp6 charges a gate capacitor, 6 us at tt, 13 us at ss, -40 C
Xdp   dly   vp      VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdr   dly   run_n   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdc   VSS   dly     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=8  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58

* Long first inverter limits the crowbar on the slow delay edge
Xep1  en_n  dly     VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xen1  en_n  dly     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xep2  en    en_n    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xen2  en    en_n    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch: pass gate from the decision, keeper from the output
Xtn1  lat   en      cold_n VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp1  lat   en_n    cold_n VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn2  lat   en_n    keep   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp2  lat   en      keep   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkp   keep  COLD    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xkn   keep  COLD    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Power-up state: the cap holds lat low against the output PMOS's gate
* coupling on a VDDA ramp, so COLD starts set and a cold string is never left
* alone on a fast power-up. A warm part clears it when the latch first opens.
Xlc   VSS   lat     sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Output
Xcp2  COLD  lat     VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xcn2  COLD  lat     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* BIAS_OK
* ------------------------------------------------------------------------------
* The port follows the delayed enable, not ok_b, so the comparator's output is
* released only once its stages have settled. At ss, -40 C the comparator
* restarting after PD pulsed its decision low for 1 us about 11 us after ok_b,
* which ended the release logic's PD blanking and cleared its count.
* BIAS_OK = en and not held
Xbop1 bo_m    en_n  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbop2 BIAS_OK held  bo_m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbon1 BIAS_OK en_n  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xbon2 BIAS_OK held  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Power-up hold
* ------------------------------------------------------------------------------
* After a power-up from zero, BIAS_OK waits a further 0.27 to 0.41 ms (bias
* alone, ss at -40 C to ff at 85 C), and PWRUP, high through the same hold
* while PD_H is low, has the divider hold TAP at VSS. That removes the charge
* that the plates bring to TAP when their switches first close. Only VDDA
* discharges up, through the drain junction of Xuh2, so PD and a restart leave
* the hold spent.

* a quarter of the Xp6 copy, two L = 16 um in series, charges 0.29 pF
Xuh1  up_m    vp    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xuh2  up      vp    up_m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xuc   up      VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* The inverter is skewed high because up keeps near 0.6 V for a while after
* VDDA collapses. With equal halves, VDDA back after 0.2 ms found up above the
* threshold at 1.5 V, and BIAS_OK pulsed high at the enable before the hold.
Xhp   held    up    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xhn   held    up    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* PWRUP = not up and not PD_H, with the inverter's skew. PD_H low keeps the
* string from running into TAP's discharge through a power-down.
Xgp1  pw_m    up    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xgp2  PWRUP   PD_H  pw_m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xgn1  PWRUP   up    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xgn2  PWRUP   PD_H  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends estro_bias
