REALOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = realock_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(REALOCK_ROOT)/rtl/,realock_ctrl.sv realock_regs.sv \
  realock_sequencer.sv realock_div_counter.sv realock_count_sync.sv realock_tracking.sv)
export SDC_FILE = $(REALOCK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map gives ripple chains of full adders, which left the window arithmetic
# twice too slow at the slow corner. ABC maps the adders itself instead.
export ADDER_MAP_FILE :=

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
# The flow repairs at both Liberty corners, so hold found only at the fast corner is
# fixed before routing.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR MARGINS
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ROUTING
export FASTROUTE_TCL        = $(REALOCK_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(REALOCK_ROOT)/flow/pin_access.tcl

# One access point a pin, as in global routing. The router finds them again, because the repairs
# after global routing add cells that have none, and with -no_pin_access it then aborted. The
# other arguments are the flow's own.
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -verbose 1

# The bench reads none of the metrics reports
export SKIP_REPORT_METRICS = 1
