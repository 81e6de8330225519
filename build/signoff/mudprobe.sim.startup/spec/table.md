| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up to 90% of its design current, from a supply ramp and from the zero-current state | at most 100 |  | us |  |  |  | not measured |
