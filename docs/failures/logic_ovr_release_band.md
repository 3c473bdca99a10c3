# Logic: runts when the register override is released

- Symptom: in the logic bench's override case at ff 4.0 GHz, a low pulse of 103.4 ps and a high pulse of 110.2 ps (41% and 44% of T) came after ovr_en was cleared.
- Cause: leaving OVR set b = 0 (band 0 for the new sweep) at the same edge as strobe_en_d = 0, and strobe_en, a flop behind strobe_en_d, fell one logic clock later: the line ran band 0 for eight input cycles with the strobe enabled.
- Fix: on release the sequencer parks the strobe first, holding the codes, and sends band 0 out only at the edge after strobe_en has fallen. Cases ovr_tt_4p0 and ovr_ff_4p0 pass (`make logic-bench`).
