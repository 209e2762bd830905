| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain, 10 +/- 1.5 dB, every corner | at least 8.5, at most 11.5 | 11.2 | dB | ff_cold | 9.58 | 11.2 | met on the schematic |
| Smallest 1 dB step over all codes (monotonic), every corner | at least 0.7 | 0.801 | dB | ss_hot | 0.801 | 0.876 | met on the schematic |
