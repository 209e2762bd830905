| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain, 10 +/- 1.5 dB, every corner | at least 8.5 | 11.2 | dB
