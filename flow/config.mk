MARCH_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MARCH_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = march_c
export PLATFORM    = sky130hd

export VERILOG_FILES = $(MARCH_FLOW)/../rtl/march_c.sv
export SDC_FILE      = $(MARCH_FLOW)/march_c.sdc

# TIMING CORNERS
# The slow and fast views are the nearest to the specification's ss (1.62 V, -40 C) and ff (1.98 V, 105 C) corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(MARCH_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(MARCH_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's lowest logic Liberty, the floor of low-voltage operation. The routed controller is
# timed there after the flow, which neither places nor repairs for it.
export MARCH_LOW_VOLTAGE_LIB = $(MARCH_LIBS)/sky130_fd_sc_hd__ss_n40C_1v28.lib

# Timing is repaired in post_cts.tcl, once the SDC has been read again with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MARCH_FLOW)/post_cts.tcl
export MARCH_SDC    = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# Left to itself, buffer_ports picks the delay buffer clkdlybuf4s15_1 for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
