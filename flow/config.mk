# gp_fll flow settings

export DESIGN_NAME = gp_fll
export PLATFORM = sky130hd

export VERILOG_FILES = $(GP_FLL_RTL)
export SDC_FILE = $(GP_FLL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slowest and fastest Liberty near the macro's supply range.
# At 1.60 V the cold slow view is the slower one for data (temperature inversion).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Give ABC the CK period in ps, because the flow would take the SDC's first
# period (REFCLK, in ns) as ps.
export ABC_CLOCK_PERIOD_IN_PS = 125000

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Keep to two threads, since the flow shares CI's cores with the analog benches.
export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(GP_FLL_ROOT)/flow/corner_slack.tcl
