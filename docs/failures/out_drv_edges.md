# out_drv: edges too slow into 10 fF

- Symptom: the first cut (12n/14p output stage) gave 17.8 / 16.4 ps edges at tt.
- Cause: too few fins for the 10 fF distribution load.
- Fix: 15n/18p: 14.3 / 13.6 ps at tt (24.8 / 22.0 ps at ss 105 C, over the 15 ps aim there: open).
