# Flow configuration of clkgen

flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
kit_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = clkgen
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/clkgen.sv)
export SDC_FILE      = $(flow_dir)/clkgen.sdc

# ABC reads the period in ps, while the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 52083

# slow and fast views
# The kit has no view at the specification's extremes (1.62 V and 85 C, 1.98 V and -20 C), so the nearest are used.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Pad every cell by a site, so that conb_1 never abuts a cell that breaks npc.2 beside it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export NUM_CORES = 1
