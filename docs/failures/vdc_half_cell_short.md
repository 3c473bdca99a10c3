# vdc: half cell short of tau/2 in the low bands

- Symptom: with hb = 1, vdc added 6.59 ps in band 0 against tau/2 of 7.81 ps (-15.5% at tt; -16.4% at ss, -11.5% at ff), rising edge, model bench's block measurements; the high bands were within 4% of tau/2.
- Cause: the base capacitor behind the hb switch (11 fins) was too small for the low bands, and the b1 and b2 capacitors (7 and 18 fins) too large for the high ones once the base was raised; the switch was not the limit (the base capacitor moves every band by about 0.17 ps a fin at tt).
- Fix: base capacitor 17 fins, b1 5, b2 13, the hb switch kept at 8 fins so that hb = 0 and the match to cdc stay as they were: -3.7% to +3.1% of tau/2 in every band at tt, ss and ff (model bench at each corner).
