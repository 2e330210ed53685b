| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 1 kHz | at least 50 | 36.998 | dB | fs_hot vdd=1.7 | met on the schematic |
