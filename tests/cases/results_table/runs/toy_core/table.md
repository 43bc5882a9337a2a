| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| amp against its copy, extracted | at least -3, at most 3 | -1.25 | % | tt | -1.25 | -1.25 | met |
