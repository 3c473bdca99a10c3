* clk_wave: the waveform of ngspice's pulse(0 1 td tr tr pw per) as a
* function of tau = time - td, for B sources of the model's decks
* (model/decks/loop.sp, model/decks/pd.sp): 0 up to tau = 0, then each
* period a rise of tr, pw at 1 and a fall of tr. With u = tau mod per:
*   clk_wave = max(0, min(1, u / tr, (2 tr + pw - u) / tr)) for tau > 0, else 0
* A pulse source makes each of its corners a breakpoint, after which ngspice
* restarts at a tenth of the step; a B source of time has none.
.func clk_wave(tau, tr, pw, per) {max(0, min(min(1, (tau-per*floor(tau/per))/tr), (2*tr+pw-(tau-per*floor(tau/per)))/tr))*(tau > 0 ? 1 : 0)}
