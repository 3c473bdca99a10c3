# flow/config.mk: the logic (rtl/, top loquart_ctrl) through the kit's stock
# OpenROAD flow ($FLOW_HOME, platform asap7), run by `make flow` from the
# project's root, which sets LOQUART_ROOT and runs the flow in build/flow.
#
# Settings and their reasons:
#   SYNTH_HDL_FRONTEND slang   the sources are SystemVerilog (read_slang is
#                              built into this machine's yosys)
#   CORNER WC                  synthesis maps to the slow Liberty (the
#                              platform's default corner is the fast one)
#   CORNERS slow fast          the flow repairs setup and hold against both
#                              corners, with the platform's WC and BC NLDM lists
#   HOLD_SLACK_MARGIN 5        ps (asap7's SDC and Liberty are in ps): hold is
#                              repaired to 5 ps above 0, so that the corner
#                              runs of flow/timing.tcl with the 5% derate keep
#                              a margin
#   CORE_UTILIZATION 50        routed with 0 violations (make flow on the
#   PLACE_DENSITY 0.6          logic of commit a6bc8a3: 654 s of wall on 8
#                              cores, 283 s of it detailed routing); higher
#                              utilisation not tried yet
# The SDC is sta/loquart.sdc, the logic's own constraints (ps, fF).
export PLATFORM            = asap7
export DESIGN_NAME         = loquart_ctrl
export DESIGN_NICKNAME     = loquart
export VERILOG_FILES       = $(addprefix $(LOQUART_ROOT)/rtl/, seq_pkg.sv loquart_ctrl.sv sequencer.sv \
                             seq_band.sv seq_align.sv seq_track.sv set_follower.sv \
                             band_search.sv period_encode.sv fine_ctrl.sv mux_rule.sv \
                             lock_detect.sv gray_counter.sv regs.sv rst_sync.sv rst_tree.sv \
                             step_cand.sv calc_x.sv d_start.sv)
export SDC_FILE            = $(LOQUART_ROOT)/sta/loquart.sdc
export SYNTH_HDL_FRONTEND  = slang
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 5
export CORE_UTILIZATION    = 50
export PLACE_DENSITY       = 0.6
