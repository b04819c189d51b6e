| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel at typical, both ranges | at least -2, at most 2 | -0.51234 | % | tt | -0.51234 | -0.31 | met on the schematic |
| Whole channel, both ranges | at least -2, at most 2 | -0.61239 | % | slow | -0.61239 | -0.28 | met on the schematic |
| noise | at most 200 | 108.32 | e- | tt | 108.32 | 108.32 | met on the schematic |
| Model against transistors | at least -1, at most 1 |  | % |  |  |  | not measured |
| Sequencer: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
