# Fine landing: an enable taken from the multiplexer's edge came after the fine output's

- Symptom: with fine_land's enable taken from the multiplexer's output (a master-slave flop on mo, a latch transparent while mo is high and one transparent while fo is low, all at the least size), the mux bench at ss_0p665V_105C (105 C, bare ngspice, bands 0, 1, 2 and 7) landed the fine code in one band-step of eight; the post script stopped ("fine bit b_fl1 changes 0 times").
- Cause: the stages were slow: in a cell run of fine_land alone at ss 105 C (pulse sources, not kept) the latch on mo's high phase rose 34 ps after mo's rise and the one on fo's low phase 33 ps later, after fo had risen 57 ps after mo; the landing clock then rose in the middle of fo's high phase or not at all.
- Fix: the stage transparent while fo is low is gone, and the one on mo's high phase has nfin 2: 23 ps after mo's rise at ss 105 C, 12 ps at ff_0p735V_m20C (-20 C), before fo's rise with every fine code but code 0 at ff (18 ps), where the landing clock then rises when the enable comes, after the edge has left the fine line. What the fourth stage was for is lost: when the fine line holds two edges (its delay longer than mo's low phase), the code lands inside the earlier pulse (circuits/fine_land.sp).
