# tests/cases/tables/limits.toml: a small limits file for tests/tables.test
# (scripts/tables.tcl), its rows in the form of the spec blocks of
# signoff/loquart.limits.toml; not a configuration of the project.

[[spec]]
name = "range_low"
figure = "line.f_low_ghz"
max = 3.0
unit = "GHz"
about = "Input range, low end: 1/(16 tau) of the slowest band (line bench, transistors)"

[[spec]]
name = "placement"
figure = "loop.placement_err_ps"
max = 6
unit = "ps"
about = "Quarter-cycle placement error: largest |t(strobe rise) - t(input rise) - T/4| modulo T (transistors)"

[[spec]]
name = "lock_time"
figure = "model.lock_cycles"
max = 512
about = "Lock time from reference valid, in forwarded cycles (model)"

[[spec]]
name = "agree_trajectory"
figure = "agree.trajectory_err_pct"
max = 20
unit = "%"
about = "Model against transistors after a 2% input period step: largest difference of the fine-code trajectories"

[[spec]]
name = "setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "Setup slack after the stock flow, slow corner"

[[spec]]
name = "fine_covers_cell"
figure = "fine.cover_ratio"
min = 1
about = "Fine range over one coarse cell (fine bench, transistors)"

[[spec]]
name = "duty_low"
figure = "duty.duty_min_pct"
min = 47
unit = "%"
about = "Output duty, least (duty bench, transistors)"

[[spec]]
name = "random_jitter"
figure = "noise.rj_rms_ps"
max = 0.4
unit = "ps"
stretch = true
about = "Stretch: estimated added random jitter, rms"

[[spec]]
name = "tables_case_orphan"
figure = "line.orphan_count"
max = 0
about = "A row that is not met and on no pending list (a test case of its own)"
