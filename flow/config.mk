FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ammof_seq
export DESIGN_NICKNAME = ammof_seq
export PLATFORM        = ihp-sg13g2

# MAPPED NETLIST
# The flow places the netlist that the benches simulate, so its own synthesis is skipped.
export SYNTH_NETLIST_FILES = $(FLOW_DIR)/../build/seq/ammof_seq.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(FLOW_DIR)/ammof_seq.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
