# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the slice logic
# ----------------------------------------------------------------------------

ETALON_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------

export DESIGN_NAME        = etalon_ctrl
export DESIGN_NICKNAME    = etalon_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(ETALON_ROOT)/rtl/, \
                              etalon_regs.sv etalon_seq.sv etalon_ofscal.sv \
                              etalon_sslms.sv etalon_prbs.sv etalon_ctrl.sv)

# The platform maps adders onto fa and ha cells, whose ripple chains are twice
# as slow at the slow corner as the gates that abc builds, so the map is dropped.
export ADDER_MAP_FILE     =

# ---- Constraints and corners -------------------------------------------------

# The flow forgets SDC_FILE after synthesis, so the post-CTS hook reads its own name.
export SDC_FILE           = $(ETALON_ROOT)/flow/etalon_ctrl.sdc
export ETALON_SDC         = $(SDC_FILE)

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan ---------------------------------------------------------------

# A looser core leaves the detailed router few violations to clear.
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.50
export FASTROUTE_TCL      = $(ETALON_ROOT)/flow/fastroute.tcl

# ---- Timing repair -----------------------------------------------------------

# Repair at the floorplan can only size gates, so it stalls on the unbuffered
# reset net (558 loads) that placement buffers anyway. It is skipped.
export REMOVE_ABC_BUFFERS     = 1

# Port budgets move to the built tree, so the post-CTS hook reads the SDC again
# before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ETALON_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Every stage repairs the worst path, and only the worst 5% of the others, so a
# run with unmet setup does not bloat the layout with futile repairs.
export TNS_END_PERCENT        = 5

# ---- Reports -----------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(ETALON_ROOT)/flow/corner_report.tcl
