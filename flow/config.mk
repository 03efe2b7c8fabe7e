export DESIGN_NAME = ring_counter
export DESIGN_NICKNAME = ring_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEGTRACE_ROOT)/rtl/ring_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEGTRACE_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair both corners, not the flow's one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
