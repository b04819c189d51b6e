| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator core alone: range ratio error | at least -1.5, at most 1.5 | 0.18754 | % | tt | 0.18754 | 0.18754 | met |
