# Band search at 60% duty: a low phase of one tap read as a bubble

- Symptom: the logic bench's case duty_ss_5p0_60 (ss_0p665V_105C table, 5.0 GHz, 60% input duty) chose band 7 (4.15 cells a period) where the model's cells ask band 0 (9.15); the alignments started at the wrong coarse codes, register 12 read 16 half cells against 8, and the placement missed by 46.29 ps (`vvp -n build/rtl/logic_tb.vvp +only=duty_ss_5p0_60`, 7 failed checks, commit 2d86c61 with lph added); 40, 45 and 55% passed.
- Cause: at 60% duty the low phase is 80 ps, under two of band 7's 48.2 ps cells, so the TDC word of band 7 reads 0 1 1 1 0 1 1 1 0 ...: each low phase covers a single tap, which period_encode's median filter removes as a bubble. The runs of ones merge and the first run of ones ends at tap 12, so band 7 read a period code of 12, the most cells of the sweep. At 50% the low phase covers two taps; at 40% a lost high phase gives a short code, which no band search takes.
- Fix: the specification's input duty is 40 to 60%, so a true period code P has a low phase before it of at least 0.4 T less a cell: z >= 0.4 P - 1 taps (z, the index of the first run's first 1). period_encode reads no period (code 0) where 5 z + 5 < 2 P (its header, Duty). With it duty_ss_5p0_60 chooses band 0 and passes, and every case at 50% gives the same output line by line (`make -s logic-bench`).
- Attempts: one (the fix above). A filter keeping lone taps was not tried: it lets a bubble into every code.
