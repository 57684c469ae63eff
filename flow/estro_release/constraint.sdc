# ------------------------------------------------------------------------------
# constraint.sdc  Timing of estro_release at 32.768 kHz
# ------------------------------------------------------------------------------

current_design estro_release

# clock
set period 30517.578
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_transition 5.0 [get_clocks clk]

# DEC_L, PD and VDDA_OK act asynchronously and are synchronised or only
# released with their flops' data equal to the cleared state
set_false_path -from [get_ports {DEC_L PD VDDA_OK}]

# TEST and RESETN meet chip logic clocked from the same source
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports TEST]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports RESETN]
set_load 0.01 [get_ports RESETN]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {TEST DEC_L PD VDDA_OK}]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
