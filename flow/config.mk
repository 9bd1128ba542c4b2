# kulna_seq through the stock OpenROAD flow on sky130hd
export DESIGN_NAME = kulna_seq
export DESIGN_NICKNAME = kulna_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(KULNA_ROOT)/rtl/kulna_seq.sv
export SDC_FILE = $(KULNA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow at the filter's low supply and cold, slow again at that supply and 100 C (the kit's hot
# ss view; the block runs to 85 C), fast at its high supply and cold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow slowhot fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOWHOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A small block: fixed die, low density
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 1
