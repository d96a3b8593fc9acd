| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled level error, pseudo-random levels at 100 MS/s, both branches | at most 100 |  | mV |  |  |  | not measured |
| Settled level error, pseudo-random levels at 100 MS/s, both branches | at most 100 |  | mV |  |  |  | not measured |
| 10-90% transition, 0.6 V to 1.8 V | at most 2 |  | ns |  |  |  | not measured |
| 10-90% transition, 1.8 V to 0.6 V | at most 2 |  | ns |  |  |  | not measured |
| Cross-conduction charge from a higher level into a lower one, per transition | at most 1 |  | pC |  |  |  | not measured |
