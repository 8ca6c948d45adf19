| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain, lowest of hold \| reset | at least 55 | 60.5 | dB | cold | 60.5 | 60.5 | met on the schematic |
| offset | at most 3 | 1.25 | mV | cold | 1.25 | 1.25 | met on the schematic |
| output swing | at least 0.8 | 0.91 | V | cold | 0.91 | 0.91 | met on the schematic (stretch) |
