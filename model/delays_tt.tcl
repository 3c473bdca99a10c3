# First-cut per-block delays (ps) for the behavioural model at tt_0p70V_25C.
# A Tcl dict read by model/gen_beh.tcl.  Each value names the block bench run
# it was read from; until such a run exists the value is a planning estimate
# and says so.
t_rx    12
t_cdc   15
tau     20
t_mux   20
t_fine  {15 17.8 20.6 23.4 26.2 29 31.8 34.6 37.4 40.2 43 45.8 48.6 51.4 54.2 57}
t_set   30
t_reset 30
t_pd    20
t_tdc   20
t_div   20
t_logic 5
