# logic_tcq.tcl: the logic's clock-to-output in co-simulation, by process, in ps,
# for builds that run at no corner of their own (make rtl's preset build): the
# kit's flip-flop DFFHQNx1_ASAP7_75t_R (the regular-threshold cell the logic is
# synthesised to), CLK to QN, the mean of rise and fall, simulated from the
# kit's cell netlist by the model bench's dff deck (model/decks/dff.sp) at the
# sign-off corner of that process, rounded up to 0.1 ps: tt_0p70V_25C 45.795
# and 44.731 ps, ss_0p665V_105C 62.984 and 63.465 ps, ff_0p735V_m20C 33.981
# and 32.668 ps (`signoff sim signoff/loquart.toml model --corner C`, the
# bench's note "logic clock to output"). Every bench that runs at a corner
# (model, loop, agree) simulates the cell itself and takes its own figure
# (the delay table's t_logic), so this table and the benches' figures are one
# simulation of one cell.
# Sourced by scripts/gen_logic_sp.tcl; keyed by the
# corner's process (the [[corner]] tables' process field), never by a corner name.
set logic_tcq_ps [dict create tt 45.3 ss 63.3 ff 33.4]
