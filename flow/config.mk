# SAR control on ihp-sg13g2

# Locate the sources from this file, so that the project can sit anywhere
SAR10_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR10_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR10_FLOW)/../rtl/sar_ctrl.sv
export SDC_FILE = $(SAR10_FLOW)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners with the kit's own Liberty
# The platform carries an older copy of these files with other table values.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR10_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SAR10_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SAR10_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(SAR10_FLOW)/corner_reports.tcl

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
