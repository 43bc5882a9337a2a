| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at VCF_LO over the band's lowest reference, worst band | at most 0.95 | 0.81234 |  | ss_cold_vmax | 0.81234 | 0.81234 | met on the schematic |
| vcg buffer loop phase margin into 300 pF | at least 45 | 61.5 | deg | ss_cold_vmax | 61.5 | 61.5 | met on the schematic |
