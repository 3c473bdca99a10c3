# loop_post: the fine step read as zero

- Symptom: the behavioural loop printed lsb_ps = 0 although the strobe moved 2.8 ps with each fine code.
- Cause: the fine step was taken between consecutive strobe rises at the code change, but a code change reaches the strobe one rise late (the edge that makes a strobe rise left the input more than a period before).
- Fix: meas::fine_lsb compares the median phases of constant-code segments, dropping each segment's first rise.
