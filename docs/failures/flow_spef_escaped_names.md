# Flow: the clock tree's wires dropped when the timing session read the SPEF

- Symptom: each corner's timing session (flow/timing.tcl) on the flow's
  6_final.odb and 6_final.spef printed 274 STA-1650 (net not found) and 120
  STA-1648 (instance pin not found) warnings, all on names such as
  clkbuf_leaf_12_in_vec[19] and clknet_leaf_12_in_vec[19], and went on: the
  slacks were printed with those nets unannotated. The flow's own final
  report (6_report.log) prints the same 394 warnings.
- Cause: the clock tree builder names its buffers and nets after the clock's
  port, in_vec[19] (clk_log) and in_vec[16] (clk_hk), so the names hold
  brackets. OpenROAD's SPEF writer escapes them (clknet_leaf_12_in_vec\[19\]);
  its reader does not find the escaped name in the design, warns and drops
  the net's parasitics. Every clock tree net but the root lost its wires.
- Fix: flow/figures.tcl copies the SPEF into the run folder with the escapes
  taken out (flowfig::spef_names), which the reader resolves to the same
  flat names with no warning, and fails the bench on any "not found" line of
  a timing session (flowfig::unmatched), so a dropped net can't pass.
- The run: the flow's database and SPEF of commit e3df661's `make flow`
  (NUM_CORES 8), timed again with tclsh flow/figures.tcl: setup -0.3049 /
  +0.4777 ns and hold +0.0484 / +0.0142 ns at slow / fast, where the same
  database read -0.3034 / +0.4836 and +0.0515 / +0.0174 ns with the tree's
  wires dropped: hold was 3 ps optimistic at each corner.
