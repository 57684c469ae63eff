* ESTRO trip noise at the 2.64 V level, referred to VDDA
* ------------------------------------------------------------------------------
* noise.sp  Small-signal noise at the comparator's first stage
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate from .noise at
* the operating point where TAP equals VREF. The first stage's differential
* output holds the reference, the divider, the bias and the input pair's own
* noise, and referring it to VDDA gives the noise on the trip.
.include $ROOT/cells/estro_top.spice
.include $ROOT/benches/estro_nodeset_285_lvl1.spice

* supplies
vvcore vcore    0 dc {vdd}
vvdda  vdda_src 0 dc 2.7 ac 1
rvdda  vdda_src vdda 10

* LVL 1, TRIM 8, PD low, through a source impedance
vlvl0  lvl0_src  0 dc {vdd}
vlow   low_src   0 dc 0
rlvl0  lvl0_src  lvl0  1k
rlvl1  low_src   lvl1  1k
rlvl2  low_src   lvl2  1k
rtrim0 low_src   trim0 1k
rtrim1 low_src   trim1 1k
rtrim2 low_src   trim2 1k
vtrim3 trim3_src 0 dc {vdd}
rtrim3 trim3_src trim3 1k
rpd    low_src   pd    1k

xtop  vdda vcore 0 lvl0 lvl1 lvl2 trim0 trim1 trim2 trim3 pd dec_l vdda_ok estro_top
xload dec_l 0 0 vcore vcore dec_l_load sky130_fd_sc_hd__buf_1
xokld vdda_ok 0 0 vcore vcore vdda_ok_load sky130_fd_sc_hd__buf_1
.nodeset v(xtop.bias_ok)=2.7

.control
* VDDA where TAP meets VREF (T/2 = 5.5 on LVL 1)
op
let vtrip = v(xtop.vref) * 5.5
alter vvdda dc = $&vtrip
op
let vdda_op = v(vdda)
let tap_mv = v(xtop.tap) * 1000
let vref_mv = v(xtop.vref) * 1000
let stage_mv = (v(xtop.xcomp.n1) - v(xtop.xcomp.n2)) * 1000
print vdda_op tap_mv vref_mv stage_mv
set numdgt=8

* whole trip: first-stage output referred to VDDA. ngspice numbers its plots
* across analyses, so the two noise runs fill noise2 to noise5.
noise v(xtop.xcomp.n1, xtop.xcomp.n2) vvdda dec 10 1 10meg 1
setplot noise2
wrdata noise_trip.txt onoise_spectrum inoise_spectrum
setplot noise3
print all > noise_trip_devices.txt

* reference and divider alone: TAP less VREF
noise v(xtop.tap, xtop.vref) vvdda dec 10 1 10meg 1
setplot noise4
wrdata noise_input.txt onoise_spectrum inoise_spectrum
setplot noise5
print all > noise_input_devices.txt
quit
.endc
.end
