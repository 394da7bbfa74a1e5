# Roltrim controller on sky130hd, for the stock flow (make -C $FLOW_HOME DESIGN_CONFIG=...)
ROLTRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROLTRIM_ROOT := $(patsubst %/,%,$(dir $(ROLTRIM_FLOW)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = roltrim_ctrl
export DESIGN_NICKNAME = roltrim_ctrl
export PLATFORM = sky130hd

# roltrim_cells.sv comes from the controller's own synthesis script, which maps the clock
# gates and the loadable flop onto kit cells.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROLTRIM_ROOT)/rtl/roltrim_ctrl.sv $(WORK_HOME)/syn/roltrim_cells.sv
export VERILOG_DEFINES = -D ROLTRIM_CELLS
export SDC_FILE = $(ROLTRIM_FLOW)/constraint.sdc
export ROLTRIM_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# timing repair
# The tree's own repair is replaced by one after it, with the constraints read again.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROLTRIM_FLOW)/post_cts.tcl

# clock tree
# Only gs, with about 35 flops, gets a tree, of small buffers. The free-running clock reaches the
# slot counter and the two clock gates, and gb its eleven flops, without buffers. The default tree
# put ten 16x buffers on the free-running clock, which drew most of the controller's background
# power and added about a nanosecond of latency at slow.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets gs \
  -buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4" -root_buf sky130_fd_sc_hd__clkbuf_4

# Each step sequencer is mapped on its own, so dec reaches its flops through one or two gates.
export SYNTH_KEEP_MODULES = roltrim_step$$roltrim_ctrl.st_c roltrim_step$$roltrim_ctrl.st_f
