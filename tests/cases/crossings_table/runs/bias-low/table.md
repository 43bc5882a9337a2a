| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at VCF_LO over the band's lowest reference, worst band | at most 0.95 | 0.98601 |  | ss_rc_low | 0.98601 | 0.98601 | missed on the schematic |
| vcg buffer loop phase margin into 300 pF | at least 45 | 52.25 | deg | ss_rc_low | 52.25 | 52.25 | met on the schematic |
