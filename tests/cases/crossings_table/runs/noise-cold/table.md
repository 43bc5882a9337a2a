| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise 100 Hz to 20 kHz | at most 120 |  |  |  |  |  | not measured |
