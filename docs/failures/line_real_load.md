# Coarse line: the stand-in tap load was 20% light

- Symptom: in the loop bench the cells of band 1 took 19.3 ps (t1 to t8 over 7 cells, tt_0p70V_25C) against 16.3 ps in the line bench with its stand-in tap load; band 7 then reached about 44 ps at tt and 61 ps at ss 105 C, beyond the fine line's 44 and 57 ps range.
- Cause: the stand-in (three nmos gates of nfin=2 a tap) left out the saff's input inverter and transmission gates, the multiplexers' stack diffusions and the phase detector's clock load on vdc.
- Fix: the line bench carries the real loads (the tdc, the phase detector, both mux16 with their fine lines); the b1 and b2 band loads were shrunk (out: 14/36 to 4/16 fins, mid: 2/4 to 1/1) so that band 7 is 25.8 ps at ff -20 C, 33.7 ps at tt and 47.5 ps at ss 105 C, and the fine line covers it (cover ratio 1.36 at tt, 1.26 at ss 105 C, make fine).
