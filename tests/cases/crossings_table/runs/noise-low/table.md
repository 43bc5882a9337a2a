| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise 100 Hz to 20 kHz | at most 120 | 131.7 | uVrms | ss_rc_low | 131.7 | 131.7 | missed on the schematic |
