# ------------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for estro_release
# ------------------------------------------------------------------------------
# ESTRO_ROOT is the project's root, given by estro/flowbench.py.

export DESIGN_NAME        = estro_release
export DESIGN_NICKNAME    = estro_release
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ESTRO_ROOT)/rtl/estro_release.sv
export SDC_FILE           = $(ESTRO_ROOT)/flow/estro_release/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ss at -40 C and ff at 100 C bracket the macro's corners (VCORE 1.62 to 1.98 V)
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Fixed area: about 60 cells in a core wide enough for two met4 straps
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.50

export HOLD_SLACK_MARGIN  = 0.1
export OR_SEED            = 1
