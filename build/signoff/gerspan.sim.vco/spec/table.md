| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (transistors) | at most 3.75 |  | GHz |  |  |  | not measured |
| Highest frequency of the highest band (transistors) | at least 3.9 |  | GHz |  |  |  | not measured |
| Smallest overlap of two adjacent bands (transistors) | at least 0 |  | MHz |  |  |  | not measured |
