# A stock-flow configuration naming a corner with no Liberty, for tests/flow.test
LIB_DIR = $(PDK_ROOT)/lib
export CORNERS = slow slowhot
export SLOW_LIB_FILES = $(LIB_DIR)/ss_cold.lib
