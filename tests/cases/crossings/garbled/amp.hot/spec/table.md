| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain, lowest of hold \| reset | at least 55 | 57.25 | dB | hot | 57.25 | met on the schematic |
| offset | at most 3 | 2.5 | mV | hot | 2.5 | 2.5 | met on the schematic |
| output swing | at least 0.8 | 0.84 | V | hot | 0.84 | 0.84 | met on the schematic (stretch) |
