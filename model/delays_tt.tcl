# Per-block delays (ps) of the behavioural model at tt_0p70V_25C, band 1, read
# by model/gen_beh.tcl (a Tcl dict). Read off the transistor loop bench
# (benches/loop.sp, tt_0p70V_25C, 4 GHz, the dll's real loads) at the edges
# named, except t_fine, from the fine line alone into a stand-in load (its
# cell header's table, rise and fall averaged); values rounded to 0.1 ps.
# In milestone 2 the model takes them from block benches at each corner.
#   t_rx     clk_in to clk_rx
t_rx    10.7
#   t_cdc    clk_rx to the line's first cell input (line bench: 23.4)
t_cdc   23.4
#   tau      one cell of band 1 with the TDC and multiplexer load (t1 to t8 / 7)
tau     19.3
#   t_mux    tap t8 to mux 2's output
t_mux   27.8
#   t_fine   fine line, codes 0..15
t_fine  {19.4 22.1 25.0 27.8 31.4 34.2 37.2 40.0 43.6 46.4 49.3 52.1 55.6 58.3 61.2 64.0}
#   t_set    fine line 1's rise to the strobe's rise (pulse_gen, sr_latch, out_drv)
t_set   44.1
#   t_reset  fine line 1's fall to the strobe's fall (inverter, pulse_gen, sr_latch, out_drv)
t_reset 47.8
#   t_pd     phase detector clock to early
t_pd    25.0
#   t_tdc    TDC clock to q
t_tdc   23.0
#   t_div    clk_rx to clk_log (tspc_div8)
t_div   55.0
#   t_logic  the logic's clock to output (d_cosim delay of the loop bench)
t_logic 20.0
