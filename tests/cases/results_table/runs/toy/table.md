| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz | at least 40 | 38.5 | dB | ss_hot | 38.5 | 52.1 | missed on the schematic |
| lock time \| from release | at most 20 | 14.2 | ms | ss_hot fref=2000 | 9.1 | 14.2 | met on the schematic |
| settled | at least 1 |  |  |  |  |  | not measured |
