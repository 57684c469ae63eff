* ------------------------------------------------------------------------------
* estro_release_ng.spice  Release RTL in d_cosim between kit buffers
* ------------------------------------------------------------------------------
* The RTL stands for the synthesised counter. Kit buffers on every pin give the
* bridges real loads and RESETN a real driver with real edges. The input
* bridges have no unknown band, which Verilog would see as two clock edges.

.subckt estro_release_ng CLK DEC_L TEST PD VDDA_OK RESETN VCORE VSS

* input buffers
xbclk  CLK     VSS VSS VCORE VCORE clk_b  sky130_fd_sc_hd__buf_1
xbdecl DEC_L   VSS VSS VCORE VCORE decl_b sky130_fd_sc_hd__buf_1
xbtest TEST    VSS VSS VCORE VCORE test_b sky130_fd_sc_hd__buf_1
xbpd   PD      VSS VSS VCORE VCORE pd_b   sky130_fd_sc_hd__buf_1
xbok   VDDA_OK VSS VSS VCORE VCORE ok_b   sky130_fd_sc_hd__buf_1

* bridges and RTL
aadc [clk_b decl_b test_b pd_b ok_b] [clk_d decl_d test_d pd_d ok_d] release_adc
arel [clk_d decl_d test_d pd_d ok_d] [resetn_d] null release_rtl
adac [resetn_d] [resetn_a] release_dac
.model release_adc adc_bridge(in_low={0.5*vcore} in_high={0.5*vcore} rise_delay=1e-10 fall_delay=1e-10)
.model release_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/estro_release.vvp"]
.model release_dac dac_bridge(out_low=0 out_high={vcore} out_undef={0.5*vcore} t_rise=5e-9 t_fall=5e-9)

* output driver
xbout resetn_a VSS VSS VCORE VCORE RESETN sky130_fd_sc_hd__buf_2

.ends estro_release_ng
