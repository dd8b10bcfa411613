| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel midband gain at 1 kHz with the drawn core extracted and every other block on its schematic | at least 40, at most 46 | 43.243 | dB | tt | 43.165 | 43.243 | met |
