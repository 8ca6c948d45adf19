| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain, lowest of hold \| reset | at least 55 |  | dB |  |  |  | not measured |
| offset | at most 3 |  | mV |  |  |  | not measured |
| output swing | at least 0.8 |  | V |  |  |  | not measured (stretch) |
