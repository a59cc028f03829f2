| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest output frequency | at least 5.12 | 5.20 | GHz | slow temp=-40 | 5.20 | 5.30 | met on the schematic |
| power | at most 36 | 21.4 | mW | tt | 21.4 | 21.4 | met on the schematic |
