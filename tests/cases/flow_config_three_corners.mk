# A stock-flow configuration with three timing corners, for tests/flow.test
LIB_DIR = $(PDK_ROOT)/lib
export CORNERS = slow slowhot fast
export SLOW_LIB_FILES = $(LIB_DIR)/ss_cold.lib
export SLOWHOT_LIB_FILES = $(LIB_DIR)/ss_hot.lib
export FAST_LIB_FILES = $(LIB_DIR)/ff_cold.lib
