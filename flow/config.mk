export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(flow_dir)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# The kit has no view at 0 or 70 C, so the range is bounded by its ss views at 1.60 V and its ff
# views at 1.95 V, each at -40 and 100 C. At 1.60 V the cold ss view is the slower one
# (temperature inversion), so slow is ss cold. Both hot views are repaired and timed as well,
# so that neither end of temperature is assumed.
cell_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast slow_hot fast_hot
export SLOW_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_HOT_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_HOT_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the clock tree is built, so that the port delays count from the
# registers' mean clock arrival. ORFS unsets SDC_FILE before that step.
export SEQUENCER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl

export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl

# A fixed core a little over one strap pitch (27 um) on a side, so that it holds one met4
# and one met5 strap. Nine registers fill a third of it.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
