export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RX_CTRL_ROOT)/rtl/rx_ctrl.sv
export SDC_FILE = $(RX_CTRL_ROOT)/flow/rx_ctrl.sdc

# the flow unsets SDC_FILE before the post-tree step, which reads this copy of the path
export RX_CTRL_SDC = $(SDC_FILE)

# both library corners, each repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
# The H-tree splits the 60 CLKREF sinks into 16 leaves, and with 100 um between buffers its root
# drove all 16 across this small core. With one 18 um segment between buffers, every level of
# the tree gets its own buffer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 18

# pins on the upper and lower edges
# On the left and right edges a pin's access can come within spacing of the stacked vias that
# join the Metal1 rails to the core ring, which the router then took minutes to settle.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_CTRL_ROOT)/flow/post_cts.tcl

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(RX_CTRL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RX_CTRL_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
