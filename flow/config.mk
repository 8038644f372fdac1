# ------------------------------------------------------------------------------
# config.mk  --  OpenROAD flow settings for khalba_testmode
# ------------------------------------------------------------------------------

KHALBA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KHALBA_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = khalba_testmode
export DESIGN_NICKNAME    = khalba_testmode
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(KHALBA_ROOT)/rtl/khalba_testmode.sv
export SDC_FILE           = $(KHALBA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# slow is below the 1.7 V supply at -40 C, fast above 1.9 V when hot
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KHALBA_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KHALBA_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# About 220 cells; the core is on the site grid and spans two pitches of the
# met4 and met5 straps.
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10.12 10.88 69.92 70.72
