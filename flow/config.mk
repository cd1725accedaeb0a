# ------------------------------------------------------------------------------------------------
# config.mk                    stock flow settings for unawin_digital
# ------------------------------------------------------------------------------------------------

export DESIGN_NAME        = unawin_digital
export DESIGN_NICKNAME    = unawin_digital
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(UNAWIN_ROOT)/rtl/unawin_encoder.sv \
                            $(UNAWIN_ROOT)/rtl/unawin_histogram.sv \
                            $(UNAWIN_ROOT)/rtl/unawin_digital.sv
export SDC_FILE           = $(UNAWIN_ROOT)/flow/unawin_digital.sdc

# The encoder's loop function is beyond read_verilog -sv.
export SYNTH_HDL_FRONTEND = slang

# timing corners
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
