# saff: output latch too slow at the slow corner

- Symptom: a cross-coupled NAND output latch gave q fall 46.3 ps and settling in 53 ps at ss_0p665V_105C, near the 60 ps that sampling every cycle at 5 GHz allows.
- Cause: q fell through two NAND stages (qb rose first), each about 18 ps with 1-fin pull-ups.
- Fix: a Nikolic-style latch (q pulled up by s_b and down by the inverted r_b, keepers off on the driven side) with 2-fin drivers: 36.6 ps and 40 ps settling at ss.
