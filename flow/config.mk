# begonia-therm logic through the sky130hd flow

export DESIGN_NAME     = begonia_logic
export DESIGN_NICKNAME = begonia_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/period_counter.sv \
                       $(PROJECT_ROOT)/rtl/count_decode.sv \
                       $(PROJECT_ROOT)/rtl/sequencer.sv \
                       $(PROJECT_ROOT)/rtl/begonia_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
