* ------------------------------------------------------------------------------
* estro_fixture.spice  Pins, top level and release RTL for the decks
* ------------------------------------------------------------------------------
* The including deck gives the bit parameters and the sources vvdda (node
* vdda_src), vtest (test_src), vpd (pd_src) and vclk (clk_src).

.include $ROOT/cells/estro_top.spice
.include $ROOT/benches/estro_release_ng.spice
.param vcore={vdd}
.param half={vdd/2}

* XSPICE otherwise drops trtol to 1 and triples the time points
.option xtrtol=7

* supplies
vvcore vcore   0 dc {vdd}
rvdda  vdda_src vdda 10

* static pins through a source impedance
vlvl0  lvl0_src  0 dc {vdd*lvl0}
vlvl1  lvl1_src  0 dc {vdd*lvl1}
vlvl2  lvl2_src  0 dc {vdd*lvl2}
vtrim0 trim0_src 0 dc {vdd*trim0}
vtrim1 trim1_src 0 dc {vdd*trim1}
vtrim2 trim2_src 0 dc {vdd*trim2}
vtrim3 trim3_src 0 dc {vdd*trim3}
rlvl0  lvl0_src  lvl0  1k
rlvl1  lvl1_src  lvl1  1k
rlvl2  lvl2_src  lvl2  1k
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtest  test_src  test  1k
rpd    pd_src    pd    1k
rclk   clk_src   clk   1k

* macro, release logic and RESETN load
xtop  vdda vcore 0 lvl0 lvl1 lvl2 trim0 trim1 trim2 trim3 pd dec_l vdda_ok estro_top
xrel  clk dec_l test pd vdda_ok resetn vcore 0 estro_release_ng
xload resetn 0 0 vcore vcore resetn_load sky130_fd_sc_hd__buf_1
