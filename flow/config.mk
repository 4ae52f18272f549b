# Controller flow configuration
export DESIGN_NAME = drv_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = rtl/drv_ctrl.sv
export SDC_FILE      = flow/drv_ctrl.sdc

# Read the SystemVerilog with slang, which takes the enum typedefs and always_ff as written
export SYNTH_HDL_FRONTEND = slang

# Set ABC's period in ps here: the flow takes it from the SDC's text, in the SDC's unit, and here
# finds only a variable name.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Corners
# ss_n40C_1v60 and ff_n40C_1v95 bound VDDL from 1.60 to 1.95 V over -20 to 85 C: on this block, the cold
# ss cells are slower at 1.60 V than the 100 C ones (temperature inversion), and the cold ff cells the fastest.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

export HOLD_SLACK_MARGIN = 0.2

# Seed
export OR_SEED = 1
