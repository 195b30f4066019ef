# ORFS configuration of the code sequencer
NAMPULSE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NAMPULSE_ROOT := $(abspath $(NAMPULSE_FLOW)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nampulse_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NAMPULSE_ROOT)/rtl/nampulse_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NAMPULSE_FLOW)/constraint.sdc

# SDC_FILE is gone by the CTS stage, so the hook reads the SDC under this name.
export NAMPULSE_SDC = $(SDC_FILE)

# library corners
# kit corners nearest the specification's 1.62 V at -10 C and 1.98 V at 85 C, both at -40 C where the registers are slowest at 1.60 V and fastest at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The kit has no falling-edge flop with a set alone, and dfstp, dfsbp and dfbb* come with a clock
# inverter or a slow clock-to-Q. Without them yosys maps the registers that reset to one onto dfrtn
# with inverters on D and Q, so the code meets the latches' setup at the slow corner.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
  sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 sky130_fd_sc_hd__dfbbp_1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.55

# Only the inputs get port buffers. An output buffer would cost about 0.25 ns of the code's half
# period at the slow corner, and the registers drive the latches' 10 fF well enough.
export BUFFER_PORTS_ARGS = -inputs

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(NAMPULSE_FLOW)/padding.tcl
export PRE_CTS_TCL = $(NAMPULSE_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NAMPULSE_FLOW)/padding.tcl

# Timing is repaired in the hook after the tree, once the SDC has set the port budgets against it.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NAMPULSE_FLOW)/post_cts.tcl
