# logic_tcq.tcl: the logic's clock-to-output in co-simulation, by process, in ps:
# the kit's flip-flop DFFHQNx1_ASAP7_75t_L, pin QN against CLK, the larger of
# cell_rise and cell_fall at 20 ps input transition and 2.88 fF load (the
# Liberty asap7sc7p5t_SEQ_LVT_<PROCESS>_nldm_220123.lib of the flow's ASAP7
# platform, $FLOW_HOME/platforms/asap7/lib/NLDM), rounded up: TT 50.9 and
# 49.3 ps, SS 71.4 and 70.4 ps, FF 38.1 and 36.6 ps.
# Sourced by scripts/gen_logic_sp.tcl and scripts/header.tcl; keyed by the
# corner's process (the [[corner]] tables' process field), never by a corner name.
set logic_tcq_ps [dict create tt 51 ss 71 ff 38]
