# flow/config.mk: the logic (rtl/, top loquart_ctrl) through the kit's stock
# OpenROAD flow ($FLOW_HOME, platform asap7), run by `make flow` (the flow
# bench) from the project's root, which sets LOQUART_ROOT and NUM_CORES and
# runs the flow up to its final report, 6_report (6_final.odb and its
# extraction 6_final.spef), in the bench's own run folder.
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
#                              sessions of flow/timing.tcl with the 5% derate
#                              keep a margin
#   CORE_UTILIZATION 50        routed with 0 violations, global routing's
#   PLACE_DENSITY 0.6          usage 15.8%. Tried (make flow's recipe on the
#                              logic of commit 7b4e15b, 2 cores, these cost
#                              settings): 70 and 0.78 routed with 0
#                              violations at a usage of 20.2%, but detailed
#                              routing took 2100 s of CPU against 2063 s here
#                              and the slacks were worse (setup -0.3378 ns at
#                              slow, hold +0.0044 ns at fast); a padding of
#                              one site each side (CELL_PAD_IN_SITES_GLOBAL_
#                              and _DETAIL_PLACEMENT 1) cut global routing's
#                              pin access from 116 to 14 s but read -0.3510
#                              ns of setup at slow and +0.0069 ns of hold at
#                              fast (docs/failures/flow_bench_cost.md)
# Cost (the bench's aim: at most 20 CPU-minutes), by what sign-off does not
# read, nothing of the design's closure or its checks left out:
#   SKIP_REPORT_METRICS 1      the stages' metric reports (timing, power and
#                              area reports into the logs and JSON), which no
#                              bench reads: the figures come from the corner
#                              sessions of flow/timing.tcl
#   FILL_CELLS (empty)         no filler and decap cells after routing: they
#                              carry no signal, are placed after detailed
#                              routing and change no route or timing figure
#   PWR_NETS_VOLTAGES,         no static IR drop analysis of VDD and VSS in
#   GND_NETS_VOLTAGES (empty)  the final report (not read by sign-off)
#   DETAILED_ROUTE_ARGS        the stock arguments (64 iterations at most,
#                              the DRC report every 5) with -no_pin_access:
#                              detailed routing takes the pin access points
#                              that global routing's pin_access has just
#                              computed and stored in the database, in place
#                              of computing them again (4 min 16 s of CPU at
#                              2 cores); the same violations at every step of
#                              detailed routing, and the same figures, as the
#                              stock flow's run (make flow on commit e3df661)
# Not run: the GDS merge of the finish stage (make flow's target is the final
# report), the flow's make lvs (fails as installed) and drc.
# Cores: NUM_CORES is the Makefile's FLOW_CORES, 2: the bench runs beside the
# ngspice benches in CI on 8 cores and leaves them 6, and a machine of 2 runs
# it as well. More threads buy wall time, not CPU: detailed routing took 32.7
# CPU-minutes at 8 threads (commit e3df661, 6 minutes of wall) and 34.4 at 2
# (commit 7b4e15b's logic, 21.6 minutes of wall, at a 1-minute load of 8 to 9).
# The SDC is sta/loquart.sdc, the logic's own constraints (ps, fF).
export PLATFORM            = asap7
export DESIGN_NAME         = loquart_ctrl
export DESIGN_NICKNAME     = loquart
export VERILOG_FILES       = $(addprefix $(LOQUART_ROOT)/rtl/, seq_pkg.sv loquart_ctrl.sv sequencer.sv \
                             seq_band.sv seq_align.sv seq_track.sv set_follower.sv \
                             band_search.sv period_encode.sv fine_ctrl.sv mux_rule.sv \
                             lock_detect.sv gray_counter.sv regs.sv rst_sync.sv rst_tree.sv \
                             step_cand.sv calc_x.sv d_start.sv lph_ctrl.sv)
export SDC_FILE            = $(LOQUART_ROOT)/sta/loquart.sdc
export SYNTH_HDL_FRONTEND  = slang
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 5
export CORE_UTILIZATION    = 50
export PLACE_DENSITY       = 0.60
export SKIP_REPORT_METRICS = 1
export FILL_CELLS          =
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
