| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 4.4 GHz, full range, after trim | at least 10 | 20 | dB | tt | 20 | 20 | met on the schematic |
