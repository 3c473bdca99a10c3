| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input range, low end: 1/(16 tau) of the slowest band (line bench, transistors) | at most 3 | 2.4013 | GHz | ff_0p735V_m20C temp=-20 | 1.311 | 2.4013 | met on the schematic |
| Quarter-cycle placement error: largest \|t(strobe rise) - t(input rise) - T/4\| modulo T (transistors) | at most 6 | 5.339 | ps | ss_0p665V_105C | 0.341 | 5.339 | met on the schematic |
| Lock time from reference valid, in forwarded cycles (model) | at most 512 | 444 |  | tt_0p70V_25C | 444 | 444 | met on the schematic |
| Model against transistors after a 2% input period step: largest difference of the fine-code trajectories | at most 20 | 50 | % | tt_0p70V_25C | 0 | 50 | missed on the schematic |
| Setup slack after the stock flow, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Fine range over one coarse cell (fine bench, transistors) | at least 1 |  |  |  |  |  | not measured |
| Output duty, least (duty bench, transistors) | at least 47 |  | % |  |  |  | not measured |
| Stretch: estimated added random jitter, rms | at most 0.4 |  | ps |  |  |  | not measured (stretch) |
| A row that is not met and on no pending list (a test case of its own) | at most 0 | 2 |  | tt_0p70V_25C | 2 | 2 | missed on the schematic |
