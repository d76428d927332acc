# Foyl logic: ORFS configuration on sky130hd (read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG).
export FOYL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = foyl_logic
export DESIGN_NICKNAME = foyl_logic
export PLATFORM        = sky130hd

# slang reads the package, interfaces-free SV and functions as written; all files at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FOYL_ROOT)/rtl/,foyl_pkg.sv foyl_sync.sv foyl_bus_sync.sv \
  foyl_rstsync.sv foyl_fcnt.sv foyl_slip.sv foyl_lock.sv foyl_lor.sv foyl_align.sv foyl_regs.sv \
  foyl_seq.sv foyl_logic.sv)
export SDC_FILE = $(FOYL_ROOT)/flow/constraint.sdc
# The kit's full and half adders (the platform's adder map) put 0.7 ns carries in the tap's
# slip detector at the slow corner; ABC's own gates are faster there
export ADDER_MAP_FILE :=

# The stock flow repairs one corner unless given both: slow for setup, fast for hold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# margins the repair aims past, so the final extracted slack keeps some of it; setup's 0.1 ns left
# the tap domain's one-hot place at -0.02 ns after routing (docs/design/flow.md)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3

# 2,488 cells from synthesis: the detailed router took 406 s at 40 % and was slower at 30 %
export CORE_UTILIZATION = 40
# With the stock 1 um margin the right edge's met3 pins sat 0.02 um from the grid's via stacks on
# VSS: 8 spacing violations the router never cleared; 5 um moves the pins off the core's edge
export CORE_MARGIN      = 5
export PLACE_DENSITY    = 0.6
export TNS_END_PERCENT  = 100

# Magic's full DRC finds licon.8a inside these kit cells as drawn (each checked alone; buf_16 2
# boxes, placed once the tap's logic was re-cut); the hold repair uses the delay buffer, so the
# flow does without them
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16
