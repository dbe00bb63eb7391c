| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias core leaves the zero-current state and settles within 5 % of its final current, transistors (schematic) | at most 200 | 37.5 | ns | fast_hot | 37.5 | 37.5 | met on the schematic |
